v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pad dir=in}
L 4 -80 40 -60 40 {}
T {pad} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vcm dir=in}
L 4 -80 60 -60 60 {}
T {vcm} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=out dir=out}
L 4 -80 80 -60 80 {}
T {out} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=amp dir=out}
L 4 -80 100 -60 100 {}
T {amp} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=cg dir=in}
L 4 -80 120 -60 120 {}
T {cg} -55 115 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=nbias dir=in}
L 4 -80 140 -60 140 {}
T {nbias} -55 135 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=pbias dir=in}
L 4 -80 160 -60 160 {}
T {pbias} -55 155 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
