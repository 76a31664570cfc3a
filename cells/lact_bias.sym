v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=in}
L 4 -100 40 -80 40 {}
T {iref} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
L 4 -100 60 -80 60 {}
T {en} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vcm dir=out}
L 4 -100 100 -80 100 {}
T {vcm} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=nbias dir=out}
L 4 -100 120 -80 120 {}
T {nbias} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=pbias dir=out}
L 4 -100 140 -80 140 {}
T {pbias} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=nbiasr dir=out}
L 4 -100 160 -80 160 {}
T {nbiasr} -75 155 0 0 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
