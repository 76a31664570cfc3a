v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_bias  iref mirror lines, vcm follower, power-down} 0 -400 0 0 0.5 0.5 {}
T {Cw_* are wiring estimates.} 0 -340 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=iref}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=en}
C {opin.sym} -300 -200 0 0 {name=p5 lab=vcm}
C {opin.sym} -300 -180 0 0 {name=p6 lab=nbias}
C {opin.sym} -300 -160 0 0 {name=p7 lab=pbias}
C {opin.sym} -300 -140 0 0 {name=p8 lab=nbiasr}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RVCM W=0.35 L=597 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 600 kOhm: iref R sets vcm, the follower matches the diode} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNREF L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {iref diode, 1 uA per W = 4 um at L = 4} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNOFF L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {power-down: line to vss, iref to vss} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNF L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {vcm follower, twice the diode at 2 uA} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNFS L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {2 uA follower sink} 1140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNP L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {1 uA into the PMOS line} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPREF L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {PMOS line diode, 1 uA per W = 4 um} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPOFF L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 0 {name=l28 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 200 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {power-down: line to vdd} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l48 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {en inverter} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 0 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 430 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 400 0 0 {name=l55 sig_type=std_logic lab=vss}
T {minimum, drives two switch gates} 240 445 0 0 0.15 0.15 {}
C {capa.sym} 600 400 0 0 {name=Cw_nbias m=1 value=100f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 370 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 600 430 0 0 {name=l57 sig_type=std_logic lab=vss}
C {capa.sym} 900 400 0 0 {name=Cw_pbias m=1 value=100f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 370 0 0 {name=l58 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 900 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {capa.sym} 1200 400 0 0 {name=Cw_vcm m=1 value=50f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 370 0 0 {name=l60 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1200 430 0 0 {name=l61 sig_type=std_logic lab=vss}
C {capa.sym} 1500 400 0 0 {name=Cw_iref m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 370 0 0 {name=l62 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1500 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {capa.sym} 0 600 0 0 {name=Cw_enb m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 570 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 0 630 0 0 {name=l65 sig_type=std_logic lab=vss}
T {No pbias boost: it raised every PMOS copy during the wait. In power-down iref flows on through RVCM and MNOFF to vss.} 0 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPR L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l202 sig_type=std_logic lab=nbiasr}
C {lab_pin.sym} -20 800 0 0 {name=l203 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 800 0 0 {name=l210 sig_type=std_logic lab=vdd}
T {1 uA copy of pbias for the RGC sinks' own diode} -60 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNR L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 0 {name=l211 sig_type=std_logic lab=nbiasr}
C {lab_pin.sym} 20 1030 0 0 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l213 sig_type=std_logic lab=nbiasr}
C {lab_pin.sym} 20 1000 0 0 {name=l214 sig_type=std_logic lab=vss}
T {as MNREF, so the wide RGC sinks charge their gates without pulling nbias} -60 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNOFFR L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 0 {name=l204 sig_type=std_logic lab=nbiasr}
C {lab_pin.sym} 320 830 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l206 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 800 0 0 {name=l207 sig_type=std_logic lab=vss}
T {as MNOFF} 240 845 0 0 0.15 0.15 {}
C {capa.sym} 600 800 0 0 {name=Cw_nbiasr m=1 value=50f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 770 0 0 {name=l208 sig_type=std_logic lab=nbiasr}
C {lab_pin.sym} 600 830 0 0 {name=l209 sig_type=std_logic lab=vss}
