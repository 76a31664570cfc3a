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
B 5 -82.5 -52.5 -77.5 -47.5 {name=c1p dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=c1n dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=c2p dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=c2n dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=crep dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=vss dir=inout}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
T {@symname} -40 -90 0 0 0.3 0.3 {}
T {@name} 65 -85 0 0 0.2 0.2 {}
T {c1p} -55 -55 0 0 0.15 0.15 {}
T {c1n} -55 -35 0 0 0.15 0.15 {}
T {c2p} -55 -15 0 0 0.15 0.15 {}
T {c2n} -55 5 0 0 0.15 0.15 {}
T {crep} -55 25 0 0 0.15 0.15 {}
T {vss} -55 45 0 0 0.15 0.15 {}
