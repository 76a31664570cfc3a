v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {.param fingers=6 fixed_units=32}
E {}
T {lact_dac_out  one switched output of the current DAC} 0 -460 0 0 0.5 0.5 {}
T {I(code) = (32 + code) units of IX0/64, with IX0 = 0.93 uA at tt set by lact_dac_bias. A unit is fingers of 0.5/4, six on the main outputs and five on the replica.} 0 -400 0 0 0.25 0.25 {}
T {Every group is a number of 0.5 um fingers of one device, so that all groups share the unit's pfet_01v8 model bin. The .param gives the defaults of fingers and of the fixed group's units, and lact_dac.spice sets them on every instance.} 0 -370 0 0 0.25 0.25 {}
T {d[i] is high for a bit that is on and for every bit once the code is held, so the units of a bit that is off stop instead of feeding the dump.} 0 -340 0 0 0.25 0.25 {}
C {iopin.sym} -400 -260 0 0 {name=p0 lab=vdd}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=vdp}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=vdc}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=d[5:0]}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=b[5:0]b}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=dump}
C {opin.sym} -400 -140 0 0 {name=p6 lab=out}

T {fixed group, 32 units (31 on the replica)} -40 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MF L=4 W="'fixed_units*fingers/2'" nf="'fixed_units*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vdp}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
N 20 30 20 60 {lab=fixed}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=fixed}
N 20 60 20 90 {lab=fixed}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MFK L=1 W="'fixed_units*fingers/2'" nf="'fixed_units*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=vdc}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=out}
T {cascode, same fingers, L = 1} -40 170 0 0 0.15 0.15 {}

T {bit 0, 1 unit} 260 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MB0 L=4 W="'0.5*fingers'" nf="'fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=vdp}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=vdd}
N 320 30 320 60 {lab=m[0]}
C {lab_pin.sym} 320 60 0 1 {name=l11 lab=m[0]}
N 320 60 320 90 {lab=m[0]}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=MK0 L=1 W="'0.5*fingers'" nf="'fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 120 0 0 {name=l12 lab=vdc}
C {lab_pin.sym} 320 120 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 150 0 1 {name=l14 lab=k[0]}
T {cascode, same fingers} 260 170 0 0 0.15 0.15 {}

T {bit 1, 2 units} 520 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MB1 L=4 W="'fingers'" nf="'2*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l16 lab=vdp}
C {lab_pin.sym} 580 0 0 1 {name=l17 lab=vdd}
N 580 30 580 60 {lab=m[1]}
C {lab_pin.sym} 580 60 0 1 {name=l18 lab=m[1]}
N 580 60 580 90 {lab=m[1]}
C {sky130_fd_pr/pfet_01v8.sym} 560 120 0 0 {name=MK1 L=1 W="'fingers'" nf="'2*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 120 0 0 {name=l19 lab=vdc}
C {lab_pin.sym} 580 120 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 580 150 0 1 {name=l21 lab=k[1]}
T {cascode, same fingers} 520 170 0 0 0.15 0.15 {}

T {bit 2, 4 units} 780 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=MB2 L=4 W="'2*fingers'" nf="'4*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l23 lab=vdp}
C {lab_pin.sym} 840 0 0 1 {name=l24 lab=vdd}
N 840 30 840 60 {lab=m[2]}
C {lab_pin.sym} 840 60 0 1 {name=l25 lab=m[2]}
N 840 60 840 90 {lab=m[2]}
C {sky130_fd_pr/pfet_01v8.sym} 820 120 0 0 {name=MK2 L=1 W="'2*fingers'" nf="'4*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 120 0 0 {name=l26 lab=vdc}
C {lab_pin.sym} 840 120 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 840 150 0 1 {name=l28 lab=k[2]}
T {cascode, same fingers} 780 170 0 0 0.15 0.15 {}

T {bit 3, 8 units} 1040 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MB3 L=4 W="'4*fingers'" nf="'8*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l30 lab=vdp}
C {lab_pin.sym} 1100 0 0 1 {name=l31 lab=vdd}
N 1100 30 1100 60 {lab=m[3]}
C {lab_pin.sym} 1100 60 0 1 {name=l32 lab=m[3]}
N 1100 60 1100 90 {lab=m[3]}
C {sky130_fd_pr/pfet_01v8.sym} 1080 120 0 0 {name=MK3 L=1 W="'4*fingers'" nf="'8*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 120 0 0 {name=l33 lab=vdc}
C {lab_pin.sym} 1100 120 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1100 150 0 1 {name=l35 lab=k[3]}
T {cascode, same fingers} 1040 170 0 0 0.15 0.15 {}

T {bit 4, 16 units} 1300 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 0 0 0 {name=MB4 L=4 W="'8*fingers'" nf="'16*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 -30 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l37 lab=vdp}
C {lab_pin.sym} 1360 0 0 1 {name=l38 lab=vdd}
N 1360 30 1360 60 {lab=m[4]}
C {lab_pin.sym} 1360 60 0 1 {name=l39 lab=m[4]}
N 1360 60 1360 90 {lab=m[4]}
C {sky130_fd_pr/pfet_01v8.sym} 1340 120 0 0 {name=MK4 L=1 W="'8*fingers'" nf="'16*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 120 0 0 {name=l40 lab=vdc}
C {lab_pin.sym} 1360 120 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1360 150 0 1 {name=l42 lab=k[4]}
T {cascode, same fingers} 1300 170 0 0 0.15 0.15 {}

T {bit 5, 32 units} 1560 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MB5 L=4 W="'16*fingers'" nf="'32*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l44 lab=vdp}
C {lab_pin.sym} 1620 0 0 1 {name=l45 lab=vdd}
N 1620 30 1620 60 {lab=m[5]}
C {lab_pin.sym} 1620 60 0 1 {name=l46 lab=m[5]}
N 1620 60 1620 90 {lab=m[5]}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=MK5 L=1 W="'16*fingers'" nf="'32*fingers'" mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 120 0 0 {name=l47 lab=vdc}
C {lab_pin.sym} 1620 120 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1620 150 0 1 {name=l49 lab=k[5]}
T {cascode, same fingers} 1560 170 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 360 0 0 {name=MO[5:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 330 0 1 {name=l50 lab=k[5:0]}
C {lab_pin.sym} 280 360 0 0 {name=l51 lab=b[5:0]b}
C {lab_pin.sym} 320 360 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 320 390 0 1 {name=l53 lab=out}
T {minimum switches to the output} 260 410 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 820 360 0 0 {name=MD[5:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 330 0 1 {name=l54 lab=k[5:0]}
C {lab_pin.sym} 800 360 0 0 {name=l55 lab=d[5:0]}
C {lab_pin.sym} 840 360 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 840 390 0 1 {name=l57 lab=dump}
T {to the dump while searching, open once the code is held} 780 410 0 0 0.15 0.15 {}
