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
L 4 80 -20 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
L 4 -100 40 -80 40 {}
T {en} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=nbias dir=in}
L 4 -100 60 -80 60 {}
T {nbias} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=boost dir=in}
L 4 -100 80 -80 80 {}
T {boost} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vdp dir=out}
L 4 -100 100 -80 100 {}
T {vdp} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vdc dir=out}
L 4 -100 120 -80 120 {}
T {vdc} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=dump dir=inout}
L 4 -100 140 -80 140 {}
T {dump} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=out[11:0] dir=inout}
L 7 -100 160 -80 160 {}
T {out[11:0]} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=rep dir=inout}
L 4 -100 180 -80 180 {}
T {rep} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=pd dir=in}
L 4 -100 200 -80 200 {}
T {pd} -75 195 0 0 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
