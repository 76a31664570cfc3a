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
L 4 80 -20 80 600 {}
L 4 80 600 -80 600 {}
L 4 -80 600 -80 -20 {}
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
B 5 -102.5 97.5 -97.5 102.5 {name=d0 dir=in}
L 4 -100 100 -80 100 {}
T {d0} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=d1 dir=in}
L 4 -100 120 -80 120 {}
T {d1} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=d2 dir=in}
L 4 -100 140 -80 140 {}
T {d2} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=d3 dir=in}
L 4 -100 160 -80 160 {}
T {d3} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=d4 dir=in}
L 4 -100 180 -80 180 {}
T {d4} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=d5 dir=in}
L 4 -100 200 -80 200 {}
T {d5} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=b0b dir=in}
L 4 -100 220 -80 220 {}
T {b0b} -75 215 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=b1b dir=in}
L 4 -100 240 -80 240 {}
T {b1b} -75 235 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=b2b dir=in}
L 4 -100 260 -80 260 {}
T {b2b} -75 255 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=b3b dir=in}
L 4 -100 280 -80 280 {}
T {b3b} -75 275 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=b4b dir=in}
L 4 -100 300 -80 300 {}
T {b4b} -75 295 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=b5b dir=in}
L 4 -100 320 -80 320 {}
T {b5b} -75 315 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=o1fp dir=out}
L 4 -100 340 -80 340 {}
T {o1fp} -75 335 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=o1gp dir=out}
L 4 -100 360 -80 360 {}
T {o1gp} -75 355 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=o1fn dir=out}
L 4 -100 380 -80 380 {}
T {o1fn} -75 375 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=o1gn dir=out}
L 4 -100 400 -80 400 {}
T {o1gn} -75 395 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=o1x dir=out}
L 4 -100 420 -80 420 {}
T {o1x} -75 415 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=o1b dir=out}
L 4 -100 440 -80 440 {}
T {o1b} -75 435 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=o2fp dir=out}
L 4 -100 460 -80 460 {}
T {o2fp} -75 455 0 0 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=o2gp dir=out}
L 4 -100 480 -80 480 {}
T {o2gp} -75 475 0 0 0.15 0.15 {}
B 5 -102.5 497.5 -97.5 502.5 {name=o2fn dir=out}
L 4 -100 500 -80 500 {}
T {o2fn} -75 495 0 0 0.15 0.15 {}
B 5 -102.5 517.5 -97.5 522.5 {name=o2gn dir=out}
L 4 -100 520 -80 520 {}
T {o2gn} -75 515 0 0 0.15 0.15 {}
B 5 -102.5 537.5 -97.5 542.5 {name=o2x dir=out}
L 4 -100 540 -80 540 {}
T {o2x} -75 535 0 0 0.15 0.15 {}
B 5 -102.5 557.5 -97.5 562.5 {name=o2b dir=out}
L 4 -100 560 -80 560 {}
T {o2b} -75 555 0 0 0.15 0.15 {}
B 5 -102.5 577.5 -97.5 582.5 {name=rep dir=out}
L 4 -100 580 -80 580 {}
T {rep} -75 575 0 0 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
