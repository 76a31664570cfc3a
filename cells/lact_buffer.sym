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
L 4 80 -20 80 620 {}
L 4 80 620 -80 620 {}
L 4 -80 620 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=c0 dir=in}
L 4 -100 40 -80 40 {}
T {c0} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=c1 dir=in}
L 4 -100 60 -80 60 {}
T {c1} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=c2 dir=in}
L 4 -100 80 -80 80 {}
T {c2} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=c3 dir=in}
L 4 -100 100 -80 100 {}
T {c3} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=c4 dir=in}
L 4 -100 120 -80 120 {}
T {c4} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=c5 dir=in}
L 4 -100 140 -80 140 {}
T {c5} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=rsti dir=in}
L 4 -100 160 -80 160 {}
T {rsti} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=runi dir=in}
L 4 -100 180 -80 180 {}
T {runi} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=firei dir=in}
L 4 -100 200 -80 200 {}
T {firei} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=boosti dir=in}
L 4 -100 220 -80 220 {}
T {boosti} -75 215 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=pdi dir=in}
L 4 -100 240 -80 240 {}
T {pdi} -75 235 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=d0 dir=out}
L 4 -100 260 -80 260 {}
T {d0} -75 255 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=d1 dir=out}
L 4 -100 280 -80 280 {}
T {d1} -75 275 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=d2 dir=out}
L 4 -100 300 -80 300 {}
T {d2} -75 295 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=d3 dir=out}
L 4 -100 320 -80 320 {}
T {d3} -75 315 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=d4 dir=out}
L 4 -100 340 -80 340 {}
T {d4} -75 335 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=d5 dir=out}
L 4 -100 360 -80 360 {}
T {d5} -75 355 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=b0b dir=out}
L 4 -100 380 -80 380 {}
T {b0b} -75 375 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=b1b dir=out}
L 4 -100 400 -80 400 {}
T {b1b} -75 395 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=b2b dir=out}
L 4 -100 420 -80 420 {}
T {b2b} -75 415 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=b3b dir=out}
L 4 -100 440 -80 440 {}
T {b3b} -75 435 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=b4b dir=out}
L 4 -100 460 -80 460 {}
T {b4b} -75 455 0 0 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=b5b dir=out}
L 4 -100 480 -80 480 {}
T {b5b} -75 475 0 0 0.15 0.15 {}
B 5 -102.5 497.5 -97.5 502.5 {name=rst dir=out}
L 4 -100 500 -80 500 {}
T {rst} -75 495 0 0 0.15 0.15 {}
B 5 -102.5 517.5 -97.5 522.5 {name=run dir=out}
L 4 -100 520 -80 520 {}
T {run} -75 515 0 0 0.15 0.15 {}
B 5 -102.5 537.5 -97.5 542.5 {name=runb dir=out}
L 4 -100 540 -80 540 {}
T {runb} -75 535 0 0 0.15 0.15 {}
B 5 -102.5 557.5 -97.5 562.5 {name=fire dir=out}
L 4 -100 560 -80 560 {}
T {fire} -75 555 0 0 0.15 0.15 {}
B 5 -102.5 577.5 -97.5 582.5 {name=boost dir=out}
L 4 -100 580 -80 580 {}
T {boost} -75 575 0 0 0.15 0.15 {}
B 5 -102.5 597.5 -97.5 602.5 {name=pd dir=out}
L 4 -100 600 -80 600 {}
T {pd} -75 595 0 0 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
