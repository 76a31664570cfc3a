v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
L 4 -80 -80 -60 -80 {}
T {vdd} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vss dir=inout}
L 4 -80 -60 -60 -60 {}
T {vss} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
L 4 -80 -40 -60 -40 {}
T {inp} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
L 4 -80 -20 -60 -20 {}
T {inn} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=outp dir=out}
L 4 -80 0 -60 0 {}
T {outp} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=outn dir=out}
L 4 -80 20 -60 20 {}
T {outn} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=nbias dir=in}
L 4 -80 40 -60 40 {}
T {nbias} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=pbias dir=in}
L 4 -80 60 -60 60 {}
T {pbias} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=pd dir=in}
L 4 -80 80 -60 80 {}
T {pd} -55 75 0 0 0.15 0.15 {}
T {@symname} -40 -120 0 0 0.3 0.3 {}
T {@name} 65 -115 0 0 0.2 0.2 {}
