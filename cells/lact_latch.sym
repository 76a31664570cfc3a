v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vdd dir=inout}
L 4 -80 -70 -60 -70 {}
T {vdd} -55 -75 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vss dir=inout}
L 4 -80 -50 -60 -50 {}
T {vss} -55 -55 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
L 4 -80 -30 -60 -30 {}
T {inp} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
L 4 -80 -10 -60 -10 {}
T {inn} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
L 4 -80 10 -60 10 {}
T {clk} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=clr dir=in}
L 4 -80 30 -60 30 {}
T {clr} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=q dir=out}
L 4 -80 50 -60 50 {}
T {q} -55 45 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=qb dir=out}
L 4 -80 70 -60 70 {}
T {qb} -55 65 0 0 0.15 0.15 {}
T {@symname} -40 -110 0 0 0.3 0.3 {}
T {@name} 65 -105 0 0 0.2 0.2 {}
