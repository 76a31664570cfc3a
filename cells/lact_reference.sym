v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
L 4 -80 -50 -60 -50 {}
T {vdd} -55 -55 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {vss} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=nbias dir=in}
L 4 -80 -10 -60 -10 {}
T {nbias} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pbias dir=in}
L 4 -80 10 -60 10 {}
T {pbias} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=pd dir=in}
L 4 -80 30 -60 30 {}
T {pd} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vref dir=out}
L 4 -80 50 -60 50 {}
T {vref} -55 45 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.3 0.3 {}
T {@name} 65 -85 0 0 0.2 0.2 {}
