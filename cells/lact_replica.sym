v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 4 -80 -60 -60 -60 {}
T {vdd} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
L 4 -80 -40 -60 -40 {}
T {vss} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iin dir=in}
L 4 -80 -20 -60 -20 {}
T {iin} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ramp dir=inout}
L 4 -80 0 -60 0 {}
T {ramp} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=rst dir=in}
L 4 -80 20 -60 20 {}
T {rst} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=run dir=in}
L 4 -80 40 -60 40 {}
T {run} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=runb dir=in}
L 4 -80 60 -60 60 {}
T {runb} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=pd dir=in}
L 4 -80 80 -60 80 {}
T {pd} -55 75 0 0 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
