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
L 4 80 -20 80 380 {}
L 4 80 380 -80 380 {}
L 4 -80 380 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in}
L 4 -100 40 -80 40 {}
T {inp} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=in}
L 4 -100 60 -80 60 {}
T {inn} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=cp dir=inout}
L 4 -100 80 -80 80 {}
T {cp} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=cn dir=inout}
L 4 -100 100 -80 100 {}
T {cn} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=outpa dir=out}
L 4 -100 120 -80 120 {}
T {outpa} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=outpb dir=out}
L 4 -100 140 -80 140 {}
T {outpb} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=outna dir=out}
L 4 -100 160 -80 160 {}
T {outna} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=outnb dir=out}
L 4 -100 180 -80 180 {}
T {outnb} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=iafp dir=in}
L 4 -100 200 -80 200 {}
T {iafp} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=iagp dir=in}
L 4 -100 220 -80 220 {}
T {iagp} -75 215 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=iafn dir=in}
L 4 -100 240 -80 240 {}
T {iafn} -75 235 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=iagn dir=in}
L 4 -100 260 -80 260 {}
T {iagn} -75 255 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=ix dir=in}
L 4 -100 280 -80 280 {}
T {ix} -75 275 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=ib dir=in}
L 4 -100 300 -80 300 {}
T {ib} -75 295 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=pbias dir=in}
L 4 -100 320 -80 320 {}
T {pbias} -75 315 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=en dir=in}
L 4 -100 340 -80 340 {}
T {en} -75 335 0 0 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
