v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_integrator  class-AB log-domain lossy integrator} 0 -400 0 0 0.5 0.5 {}
T {Loop units are nfet_01v8_lvt W=40 L=4. Every unit whose body is not vss sits in an isolated p-well in deep n-well. The drawn cell's extraction carries the well junctions and the wiring.} 0 -340 0 0 0.25 0.25 {}
T {The IA sinks at inp and inn take the IA of MA back out, so the input diodes carry the class-AB input alone.} 0 -310 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inp}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=inn}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=cp}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=cn}
C {opin.sym} -300 -180 0 0 {name=p6 lab=outpa}
C {opin.sym} -300 -160 0 0 {name=p7 lab=outpb}
C {opin.sym} -300 -140 0 0 {name=p8 lab=outna}
C {opin.sym} -300 -120 0 0 {name=p9 lab=outnb}
C {ipin.sym} -300 -100 0 0 {name=p10 lab=iafp}
C {ipin.sym} -300 -80 0 0 {name=p11 lab=iagp}
C {ipin.sym} -300 -60 0 0 {name=p12 lab=iafn}
C {ipin.sym} -300 -40 0 0 {name=p13 lab=iagn}
C {ipin.sym} -300 -20 0 0 {name=p14 lab=ix}
C {ipin.sym} -300 0 0 0 {name=p15 lab=ib}
C {ipin.sym} -300 20 0 0 {name=p16 lab=pbias}
C {ipin.sym} -300 40 0 0 {name=p17 lab=en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MINp L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input diode, class-AB input only} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MAp L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=iafp}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=iafp}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=inp}
T {IA diode, loop up} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MBp L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=vdl}
C {lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=dp}
C {lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=iafp}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=dp}
T {IB follower, loop down} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MCp L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=iagp}
C {lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=dp}
C {lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=iagp}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=dp}
T {IA diode, loop up} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MDp L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=vdl}
C {lab_pin.sym} 1220 30 0 0 {name=l18 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=iagp}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=cp}
T {charges C with IX + cross current} 1140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MXp L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {cross sink, class AB} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MNp L=4 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 0 {name=l251 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1220 630 0 0 {name=l252 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1180 600 0 0 {name=l253 sig_type=std_logic lab=iagp}
C {lab_pin.sym} 1220 600 0 0 {name=l254 sig_type=std_logic lab=cn}
T {neutraliser: 0.75 of the charging unit's Cgs + Cgb at idle, on the far node} 1140 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MNn L=4 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 570 0 0 {name=l255 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1520 630 0 0 {name=l256 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1480 600 0 0 {name=l257 sig_type=std_logic lab=iagn}
C {lab_pin.sym} 1520 600 0 0 {name=l258 sig_type=std_logic lab=cp}
T {neutraliser: 0.75 of the charging unit's Cgs + Cgb at idle, on the far node} 1440 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MOp L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=ocp}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {output copy} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MKp L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 0 {name=l29 sig_type=std_logic lab=odp}
C {lab_pin.sym} 320 230 0 0 {name=l30 sig_type=std_logic lab=ocp}
C {lab_pin.sym} 280 200 0 0 {name=l31 sig_type=std_logic lab=iagn}
C {lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=ocp}
T {cascode from the far MD gate: MO drain at MX drain + nVT ln((IX+Io)/Io)} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPDp1 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l34 sig_type=std_logic lab=odp}
C {lab_pin.sym} 580 200 0 0 {name=l35 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {output diode, two units, gate shifted below its drain} 540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPDp2 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l38 sig_type=std_logic lab=odp}
C {lab_pin.sym} 880 200 0 0 {name=l39 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 920 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {output diode, two units, gate shifted below its drain} 840 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPAp L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l42 sig_type=std_logic lab=outpa}
C {lab_pin.sym} 1180 200 0 0 {name=l43 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 1220 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {Io/2 copy} 1140 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPBp L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 230 0 0 {name=l46 sig_type=std_logic lab=outpb}
C {lab_pin.sym} 1480 200 0 0 {name=l47 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {Io/2 copy} 1440 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MFp L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 230 0 0 {name=l260 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 1780 200 0 0 {name=l261 sig_type=std_logic lab=odp}
C {lab_pin.sym} 1820 200 0 0 {name=l262 sig_type=std_logic lab=pgp}
T {level shift: diode gate one lvt Vgs below odp, so MK keeps its headroom} 1740 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MFSp L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 170 0 0 {name=l263 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 2120 230 0 0 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l265 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2120 200 0 0 {name=l266 sig_type=std_logic lab=vss}
T {shift sink, 1/16 uA: more current peaks the mirror} 2040 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MFn L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 970 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1030 0 0 {name=l268 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 1780 1000 0 0 {name=l269 sig_type=std_logic lab=odn}
C {lab_pin.sym} 1820 1000 0 0 {name=l270 sig_type=std_logic lab=pgn}
T {level shift: diode gate one lvt Vgs below odn, so MK keeps its headroom} 1740 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MFSn L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 970 0 0 {name=l271 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 2120 1030 0 0 {name=l272 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1000 0 0 {name=l273 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2120 1000 0 0 {name=l274 sig_type=std_logic lab=vss}
T {shift sink, 1/16 uA: more current peaks the mirror} 2040 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MPF L=4 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1570 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1630 0 0 {name=l276 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1780 1600 0 0 {name=l277 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 1600 0 0 {name=l278 sig_type=std_logic lab=vdd}
T {1/8 of the 1 uA line for the shift sinks} 1740 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MFD L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1570 0 0 {name=l279 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2120 1630 0 0 {name=l280 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1600 0 0 {name=l281 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2120 1600 0 0 {name=l282 sig_type=std_logic lab=vss}
T {shift sink diode, twice each sink} 2040 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=MCBp L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 170 0 0 {name=l283 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 2420 230 0 0 {name=l284 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 2380 200 0 0 {name=l285 sig_type=std_logic lab=odp}
C {lab_pin.sym} 2420 200 0 0 {name=l286 sig_type=std_logic lab=pgp}
T {bypass across the shift, damps the mirror} 2340 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1000 0 0 {name=MCBn L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 970 0 0 {name=l287 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 2420 1030 0 0 {name=l288 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 2380 1000 0 0 {name=l289 sig_type=std_logic lab=odn}
C {lab_pin.sym} 2420 1000 0 0 {name=l290 sig_type=std_logic lab=pgn}
T {bypass across the shift, damps the mirror} 2340 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSAP L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 430 0 0 {name=l50 sig_type=std_logic lab=deg_msap}
C {lab_pin.sym} -20 400 0 0 {name=l51 sig_type=std_logic lab=ix}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {IA sink, copy of the IX diode} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MSXP L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 0 {name=l53 sig_type=std_logic lab=cp}
C {lab_pin.sym} 320 430 0 0 {name=l54 sig_type=std_logic lab=deg_msxp}
C {lab_pin.sym} 280 400 0 0 {name=l55 sig_type=std_logic lab=ix}
C {lab_pin.sym} 320 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {IX sink} 240 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MSBP L=8 W=32.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 0 {name=l57 sig_type=std_logic lab=dp}
C {lab_pin.sym} 620 430 0 0 {name=l58 sig_type=std_logic lab=deg_msbp}
C {lab_pin.sym} 580 400 0 0 {name=l59 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {IA + IB sink, 32.5/16 of the IB diode: IB = 1.03 IA trims the slope's rise with current} 540 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MDSP L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 0 {name=l61 sig_type=std_logic lab=cp}
C {lab_pin.sym} 920 430 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l63 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {discharges C while en is low} 840 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MINn L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 0 {name=l83 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 830 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l85 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 800 0 0 {name=l86 sig_type=std_logic lab=vss}
T {input diode, class-AB input only} 240 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MAn L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 0 {name=l87 sig_type=std_logic lab=iafn}
C {lab_pin.sym} 620 830 0 0 {name=l88 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 800 0 0 {name=l89 sig_type=std_logic lab=iafn}
C {lab_pin.sym} 620 800 0 0 {name=l90 sig_type=std_logic lab=inn}
T {IA diode, loop up} 540 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=MBn L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 770 0 0 {name=l91 sig_type=std_logic lab=vdl}
C {lab_pin.sym} 920 830 0 0 {name=l92 sig_type=std_logic lab=dn}
C {lab_pin.sym} 880 800 0 0 {name=l93 sig_type=std_logic lab=iafn}
C {lab_pin.sym} 920 800 0 0 {name=l94 sig_type=std_logic lab=dn}
T {IB follower, loop down} 840 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MCn L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 0 {name=l95 sig_type=std_logic lab=iagn}
C {lab_pin.sym} 1220 830 0 0 {name=l96 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1180 800 0 0 {name=l97 sig_type=std_logic lab=iagn}
C {lab_pin.sym} 1220 800 0 0 {name=l98 sig_type=std_logic lab=dn}
T {IA diode, loop up} 1140 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 800 0 0 {name=MDn L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 770 0 0 {name=l99 sig_type=std_logic lab=vdl}
C {lab_pin.sym} 1520 830 0 0 {name=l100 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1480 800 0 0 {name=l101 sig_type=std_logic lab=iagn}
C {lab_pin.sym} 1520 800 0 0 {name=l102 sig_type=std_logic lab=cn}
T {charges C with IX + cross current} 1440 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MXn L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 0 {name=l103 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 1030 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l105 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 1000 0 0 {name=l106 sig_type=std_logic lab=vss}
T {cross sink, class AB} -60 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MOn L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 970 0 0 {name=l107 sig_type=std_logic lab=ocn}
C {lab_pin.sym} 320 1030 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l109 sig_type=std_logic lab=cn}
C {lab_pin.sym} 320 1000 0 0 {name=l110 sig_type=std_logic lab=vss}
T {output copy} 240 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MKn L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 0 {name=l111 sig_type=std_logic lab=odn}
C {lab_pin.sym} 620 1030 0 0 {name=l112 sig_type=std_logic lab=ocn}
C {lab_pin.sym} 580 1000 0 0 {name=l113 sig_type=std_logic lab=iagp}
C {lab_pin.sym} 620 1000 0 0 {name=l114 sig_type=std_logic lab=ocn}
T {cascode from the far MD gate: MO drain at MX drain + nVT ln((IX+Io)/Io)} 540 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPDn1 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1030 0 0 {name=l116 sig_type=std_logic lab=odn}
C {lab_pin.sym} 880 1000 0 0 {name=l117 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 920 1000 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {output diode, two units, gate shifted below its drain} 840 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPDn2 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 970 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l120 sig_type=std_logic lab=odn}
C {lab_pin.sym} 1180 1000 0 0 {name=l121 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 1220 1000 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {output diode, two units, gate shifted below its drain} 1140 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MPAn L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 970 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1030 0 0 {name=l124 sig_type=std_logic lab=outna}
C {lab_pin.sym} 1480 1000 0 0 {name=l125 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 1520 1000 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {Io/2 copy} 1440 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPBn L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l128 sig_type=std_logic lab=outnb}
C {lab_pin.sym} -20 1200 0 0 {name=l129 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 20 1200 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {Io/2 copy} -60 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MSAN L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1170 0 0 {name=l131 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 1230 0 0 {name=l132 sig_type=std_logic lab=deg_msan}
C {lab_pin.sym} 280 1200 0 0 {name=l133 sig_type=std_logic lab=ix}
C {lab_pin.sym} 320 1200 0 0 {name=l134 sig_type=std_logic lab=vss}
T {IA sink, copy of the IX diode} 240 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MSXN L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1170 0 0 {name=l135 sig_type=std_logic lab=cn}
C {lab_pin.sym} 620 1230 0 0 {name=l136 sig_type=std_logic lab=deg_msxn}
C {lab_pin.sym} 580 1200 0 0 {name=l137 sig_type=std_logic lab=ix}
C {lab_pin.sym} 620 1200 0 0 {name=l138 sig_type=std_logic lab=vss}
T {IX sink} 540 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MSBN L=8 W=32.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1170 0 0 {name=l139 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 1230 0 0 {name=l140 sig_type=std_logic lab=deg_msbn}
C {lab_pin.sym} 880 1200 0 0 {name=l141 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 1200 0 0 {name=l142 sig_type=std_logic lab=vss}
T {IA + IB sink, 32.5/16 of the IB diode: IB = 1.03 IA trims the slope's rise with current} 840 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MDSN L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1170 0 0 {name=l143 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1220 1230 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l145 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1200 0 0 {name=l146 sig_type=std_logic lab=vss}
T {discharges C while en is low} 1140 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MSXD L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1570 0 0 {name=l165 sig_type=std_logic lab=ix}
C {lab_pin.sym} 620 1630 0 0 {name=l166 sig_type=std_logic lab=deg_msxd}
C {lab_pin.sym} 580 1600 0 0 {name=l167 sig_type=std_logic lab=ix}
C {lab_pin.sym} 620 1600 0 0 {name=l168 sig_type=std_logic lab=vss}
T {IX diode} 540 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MSBD L=8 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1570 0 0 {name=l169 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 1630 0 0 {name=l170 sig_type=std_logic lab=deg_msbd}
C {lab_pin.sym} 880 1600 0 0 {name=l171 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 1600 0 0 {name=l172 sig_type=std_logic lab=vss}
T {IB diode} 840 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MPS L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1570 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1630 0 0 {name=l174 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1180 1600 0 0 {name=l175 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 1600 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {1 uA into the level stack} 1140 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1600 0 0 {name=MS1 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1570 0 0 {name=l177 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1520 1630 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1600 0 0 {name=l179 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1520 1600 0 0 {name=l180 sig_type=std_logic lab=vss}
T {level stack} 1440 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MS2 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 0 {name=l181 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 1830 0 0 {name=l182 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 1800 0 0 {name=l183 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 1800 0 0 {name=l184 sig_type=std_logic lab=s1}
T {level stack} -60 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1800 0 0 {name=MS3 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1770 0 0 {name=l185 sig_type=std_logic lab=s3}
C {lab_pin.sym} 320 1830 0 0 {name=l186 sig_type=std_logic lab=s2}
C {lab_pin.sym} 280 1800 0 0 {name=l187 sig_type=std_logic lab=s3}
C {lab_pin.sym} 320 1800 0 0 {name=l188 sig_type=std_logic lab=s2}
T {level stack} 240 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1800 0 0 {name=MSF1 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1770 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1830 0 0 {name=l190 sig_type=std_logic lab=vdl}
C {lab_pin.sym} 580 1800 0 0 {name=l191 sig_type=std_logic lab=s3}
C {lab_pin.sym} 620 1800 0 0 {name=l192 sig_type=std_logic lab=vdl}
T {four follower units: vdl near two loop Vgs} 540 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1800 0 0 {name=MSF2 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1770 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1830 0 0 {name=l194 sig_type=std_logic lab=vdl}
C {lab_pin.sym} 880 1800 0 0 {name=l195 sig_type=std_logic lab=s3}
C {lab_pin.sym} 920 1800 0 0 {name=l196 sig_type=std_logic lab=vdl}
T {follower unit} 840 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MSF3 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1770 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1830 0 0 {name=l198 sig_type=std_logic lab=vdl}
C {lab_pin.sym} 1180 1800 0 0 {name=l199 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 1800 0 0 {name=l200 sig_type=std_logic lab=vdl}
T {follower unit} 1140 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=MSF4 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1770 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1830 0 0 {name=l202 sig_type=std_logic lab=vdl}
C {lab_pin.sym} 1480 1800 0 0 {name=l203 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1520 1800 0 0 {name=l204 sig_type=std_logic lab=vdl}
T {follower unit} 1440 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MENP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1970 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2030 0 0 {name=l206 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 2000 0 0 {name=l207 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2000 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {en inverter} -60 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MENN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1970 0 0 {name=l209 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 2030 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2000 0 0 {name=l211 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 2000 0 0 {name=l212 sig_type=std_logic lab=vss}
T {en inverter} 240 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MDUM1 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2370 0 0 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2430 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l304 sig_type=std_logic lab=vss}
T {dummy unit at a loop row end} -60 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2400 0 0 {name=MDUM2 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2370 0 0 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2430 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l308 sig_type=std_logic lab=vss}
T {dummy unit at a loop row end} 240 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2400 0 0 {name=MDUM3 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2370 0 0 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2430 0 0 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2400 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=l312 sig_type=std_logic lab=vss}
T {dummy unit at a loop row end} 540 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2400 0 0 {name=MDUM4 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2370 0 0 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2430 0 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2400 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l316 sig_type=std_logic lab=vss}
T {dummy unit at a loop row end} 840 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 2800 0 0 {name=RDSXD W=0.35 L=193 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2770 0 0 {name=l227 sig_type=std_logic lab=deg_msxd}
C {lab_pin.sym} 0 2830 0 0 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2800 0 0 {name=l229 sig_type=std_logic lab=vss}
T {about 180 kOhm, 0.15 V at IX} -60 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 2800 0 0 {name=RDSXP W=0.35 L=193 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2770 0 0 {name=l230 sig_type=std_logic lab=deg_msxp}
C {lab_pin.sym} 300 2830 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2800 0 0 {name=l232 sig_type=std_logic lab=vss}
T {about 180 kOhm, 0.15 V at IX} 240 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 2800 0 0 {name=RDSXN W=0.35 L=193 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2770 0 0 {name=l233 sig_type=std_logic lab=deg_msxn}
C {lab_pin.sym} 600 2830 0 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2800 0 0 {name=l235 sig_type=std_logic lab=vss}
T {about 180 kOhm, 0.15 V at IX} 540 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 2800 0 0 {name=RDSAP W=0.35 L=193 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2770 0 0 {name=l236 sig_type=std_logic lab=deg_msap}
C {lab_pin.sym} 900 2830 0 0 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2800 0 0 {name=l238 sig_type=std_logic lab=vss}
T {about 180 kOhm, 0.15 V at IX} 840 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2800 0 0 {name=RDSAN W=0.35 L=193 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l239 sig_type=std_logic lab=deg_msan}
C {lab_pin.sym} 1200 2830 0 0 {name=l240 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2800 0 0 {name=l241 sig_type=std_logic lab=vss}
T {about 180 kOhm, 0.15 V at IX} 1140 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2800 0 0 {name=RDSBD W=0.35 L=193 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2770 0 0 {name=l242 sig_type=std_logic lab=deg_msbd}
C {lab_pin.sym} 1500 2830 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2800 0 0 {name=l244 sig_type=std_logic lab=vss}
T {about 180 kOhm, 0.15 V at IX} 1440 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2800 0 0 {name=RDSBP W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2770 0 0 {name=l245 sig_type=std_logic lab=deg_msbp}
C {lab_pin.sym} 1800 2830 0 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2800 0 0 {name=l247 sig_type=std_logic lab=vss}
T {about half, 95 of 193, for 2.03 times the current} 1740 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2100 2800 0 0 {name=RDSBN W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2770 0 0 {name=l248 sig_type=std_logic lab=deg_msbn}
C {lab_pin.sym} 2100 2830 0 0 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 2800 0 0 {name=l250 sig_type=std_logic lab=vss}
T {about half, 95 of 193, for 2.03 times the current} 2040 2845 0 0 0.15 0.15 {}
T {Bias sinks are degenerated because their current noise reaches the integrator input directly. Ratios follow the resistor lengths.} 0 2700 0 0 0.25 0.25 {}
