v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_preamp  comparator preamplifier, pfet_01v8_lvt pair, gain near 10} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -100 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -80 0 0 {name=p6 lab=nbias}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=pbias}
C {ipin.sym} -400 -40 0 0 {name=p8 lab=pd}
T {outp - outn follows inp - inn. nbias is not used, because every current comes from pbias} 0 -200 0 0 0.22 0.22 {}
T {and the bleed-to-tail ratio that sets the gain then depends on one bias line only.} 0 -175 0 0 0.22 0.22 {}
T {A 3 uA tail from three copies of the pbias diode keeps both output poles above 5 MHz.} 0 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=M2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 30 2 0 {name=l5 lab=tail}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 140 -30 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 140 0 2 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M3 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 30 2 0 {name=l9 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 260 -30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 260 0 2 0 {name=l12 lab=vdd}
T {The pair is W=40 L=2.5 nf=2, 100 um2 each for about 1.5 mV sigma. Bulk at vdd keeps the drains in saturation.} 400 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 L=2.5 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 2 0 {name=l13 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 420 -30 2 0 {name=l15 lab=tail}
C {lab_pin.sym} 420 0 2 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=M5 L=2.5 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 30 2 0 {name=l17 lab=outp}
C {lab_pin.sym} 540 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 580 -30 2 0 {name=l19 lab=tail}
C {lab_pin.sym} 580 0 2 0 {name=l20 lab=vdd}
T {Load diodes nfet_01v8_lvt W=0.5 L=8 at 0.3 uA sit low enough for the pair's headroom at ff_hot.} 400 120 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M6 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 2 0 {name=l21 lab=outn}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 420 230 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 200 0 0 {name=M7 L=8 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 170 2 0 {name=l25 lab=outp}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 580 230 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 580 200 2 0 {name=l28 lab=vss}
T {Bleeds of 10 units W=2 L=8 per side against a 2-unit diode fed 0.25 uA take 1.2 uA of the 1.5 uA.} 0 320 0 0 0.22 0.22 {}
T {M8 W=4 L=15.5 is one device in place of a four-unit stack, so no stack node floats above vdd in power-down. Its length matches the stack's gain at tt.} 0 340 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M8 L=15.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 2 0 {name=l29 lab=bd}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 20 370 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 400 2 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 400 0 0 {name=M12 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 370 2 0 {name=l45 lab=bd}
C {lab_pin.sym} 140 400 0 0 {name=l46 lab=bd}
C {lab_pin.sym} 180 430 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 180 400 2 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 400 0 0 {name=M13 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 370 2 0 {name=l49 lab=bd}
C {lab_pin.sym} 260 400 0 0 {name=l50 lab=bd}
C {lab_pin.sym} 300 430 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 300 400 2 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M14 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 370 2 0 {name=l53 lab=outp}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=bd}
C {lab_pin.sym} 420 430 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 400 2 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=M15 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 530 2 0 {name=l57 lab=outn}
C {lab_pin.sym} 380 560 0 0 {name=l58 lab=bd}
C {lab_pin.sym} 420 590 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 560 2 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M16 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 370 2 0 {name=l61 lab=outp}
C {lab_pin.sym} 500 400 0 0 {name=l62 lab=bd}
C {lab_pin.sym} 540 430 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 540 400 2 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 560 0 0 {name=M17 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 530 2 0 {name=l65 lab=outn}
C {lab_pin.sym} 500 560 0 0 {name=l66 lab=bd}
C {lab_pin.sym} 540 590 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 540 560 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=M18 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 370 2 0 {name=l69 lab=outp}
C {lab_pin.sym} 620 400 0 0 {name=l70 lab=bd}
C {lab_pin.sym} 660 430 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 660 400 2 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=M19 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 530 2 0 {name=l73 lab=outn}
C {lab_pin.sym} 620 560 0 0 {name=l74 lab=bd}
C {lab_pin.sym} 660 590 2 0 {name=l75 lab=vss}
C {lab_pin.sym} 660 560 2 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=M20 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 370 2 0 {name=l77 lab=outp}
C {lab_pin.sym} 740 400 0 0 {name=l78 lab=bd}
C {lab_pin.sym} 780 430 2 0 {name=l79 lab=vss}
C {lab_pin.sym} 780 400 2 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 560 0 0 {name=M21 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 530 2 0 {name=l81 lab=outn}
C {lab_pin.sym} 740 560 0 0 {name=l82 lab=bd}
C {lab_pin.sym} 780 590 2 0 {name=l83 lab=vss}
C {lab_pin.sym} 780 560 2 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 0 {name=M22 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 370 2 0 {name=l85 lab=outp}
C {lab_pin.sym} 860 400 0 0 {name=l86 lab=bd}
C {lab_pin.sym} 900 430 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 900 400 2 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 560 0 0 {name=M23 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 530 2 0 {name=l89 lab=outn}
C {lab_pin.sym} 860 560 0 0 {name=l90 lab=bd}
C {lab_pin.sym} 900 590 2 0 {name=l91 lab=vss}
C {lab_pin.sym} 900 560 2 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M24 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 370 2 0 {name=l93 lab=outp}
C {lab_pin.sym} 980 400 0 0 {name=l94 lab=bd}
C {lab_pin.sym} 1020 430 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 400 2 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=M25 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 530 2 0 {name=l97 lab=outn}
C {lab_pin.sym} 980 560 0 0 {name=l98 lab=bd}
C {lab_pin.sym} 1020 590 2 0 {name=l99 lab=vss}
C {lab_pin.sym} 1020 560 2 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 400 0 0 {name=M26 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 370 2 0 {name=l101 lab=outp}
C {lab_pin.sym} 1100 400 0 0 {name=l102 lab=bd}
C {lab_pin.sym} 1140 430 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 1140 400 2 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 560 0 0 {name=M27 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 530 2 0 {name=l105 lab=outn}
C {lab_pin.sym} 1100 560 0 0 {name=l106 lab=bd}
C {lab_pin.sym} 1140 590 2 0 {name=l107 lab=vss}
C {lab_pin.sym} 1140 560 2 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=M28 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 370 2 0 {name=l109 lab=outp}
C {lab_pin.sym} 1220 400 0 0 {name=l110 lab=bd}
C {lab_pin.sym} 1260 430 2 0 {name=l111 lab=vss}
C {lab_pin.sym} 1260 400 2 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 560 0 0 {name=M29 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 530 2 0 {name=l113 lab=outn}
C {lab_pin.sym} 1220 560 0 0 {name=l114 lab=bd}
C {lab_pin.sym} 1260 590 2 0 {name=l115 lab=vss}
C {lab_pin.sym} 1260 560 2 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=M30 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 370 2 0 {name=l117 lab=outp}
C {lab_pin.sym} 1340 400 0 0 {name=l118 lab=bd}
C {lab_pin.sym} 1380 430 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 1380 400 2 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 560 0 0 {name=M31 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 530 2 0 {name=l121 lab=outn}
C {lab_pin.sym} 1340 560 0 0 {name=l122 lab=bd}
C {lab_pin.sym} 1380 590 2 0 {name=l123 lab=vss}
C {lab_pin.sym} 1380 560 2 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 400 0 0 {name=M32 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 370 2 0 {name=l125 lab=outp}
C {lab_pin.sym} 1460 400 0 0 {name=l126 lab=bd}
C {lab_pin.sym} 1500 430 2 0 {name=l127 lab=vss}
C {lab_pin.sym} 1500 400 2 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 560 0 0 {name=M33 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 530 2 0 {name=l129 lab=outn}
C {lab_pin.sym} 1460 560 0 0 {name=l130 lab=bd}
C {lab_pin.sym} 1500 590 2 0 {name=l131 lab=vss}
C {lab_pin.sym} 1500 560 2 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 560 0 0 {name=M34 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 530 2 0 {name=l133 lab=bd}
C {lab_pin.sym} 140 560 0 0 {name=l134 lab=pd}
C {lab_pin.sym} 180 590 2 0 {name=l135 lab=vss}
C {lab_pin.sym} 180 560 2 0 {name=l136 lab=vss}
T {pd high pulls the local bias gates to their rails, so no branch conducts} 0 740 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 2 0 {name=l137 lab=pdb}
C {lab_pin.sym} -20 800 0 0 {name=l138 lab=pd}
C {lab_pin.sym} 20 770 2 0 {name=l139 lab=vdd}
C {lab_pin.sym} 20 800 2 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 2 0 {name=l141 lab=pdb}
C {lab_pin.sym} -20 900 0 0 {name=l142 lab=pd}
C {lab_pin.sym} 20 930 2 0 {name=l143 lab=vss}
C {lab_pin.sym} 20 900 2 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 800 0 0 {name=M37 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 770 2 0 {name=l145 lab=pbias}
C {lab_pin.sym} 140 800 0 0 {name=l146 lab=pdb}
C {lab_pin.sym} 180 830 2 0 {name=l147 lab=pb}
C {lab_pin.sym} 180 800 2 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 900 0 0 {name=M38 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 930 2 0 {name=l149 lab=pb}
C {lab_pin.sym} 140 900 0 0 {name=l150 lab=pdb}
C {lab_pin.sym} 180 870 2 0 {name=l151 lab=vdd}
C {lab_pin.sym} 180 900 2 0 {name=l152 lab=vdd}
T {Cw_ capacitors are wiring estimates for the schematic, removed once the cell is drawn} 0 1040 0 0 0.22 0.22 {}
C {capa.sym} 0 1100 0 0 {name=Cw_tail m=1 value=5f}
C {lab_pin.sym} 0 1070 0 0 {name=l153 lab=tail}
C {lab_pin.sym} 0 1130 0 0 {name=l154 lab=vss}
C {capa.sym} 120 1100 0 0 {name=Cw_bd m=1 value=10f}
C {lab_pin.sym} 120 1070 0 0 {name=l155 lab=bd}
C {lab_pin.sym} 120 1130 0 0 {name=l156 lab=vss}
C {capa.sym} 240 1100 0 0 {name=Cw_pb m=1 value=5f}
C {lab_pin.sym} 240 1070 0 0 {name=l157 lab=pb}
C {lab_pin.sym} 240 1130 0 0 {name=l158 lab=vss}
C {capa.sym} 360 1100 0 0 {name=Cw_pdb m=1 value=2f}
C {lab_pin.sym} 360 1070 0 0 {name=l159 lab=pdb}
C {lab_pin.sym} 360 1130 0 0 {name=l160 lab=vss}
T {pd high also pulls the tail and both outputs to vss, so no node is left to drift below vss and a later wake starts from rest.} 0 1240 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M39 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 0 {name=l161 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1330 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l163 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1300 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 1300 0 0 {name=M40 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1270 0 0 {name=l165 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 1330 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1300 0 0 {name=l167 sig_type=std_logic lab=pd}
C {lab_pin.sym} 180 1300 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1300 0 0 {name=M41 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1270 0 0 {name=l169 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 1330 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1300 0 0 {name=l171 sig_type=std_logic lab=pd}
C {lab_pin.sym} 340 1300 0 0 {name=l172 sig_type=std_logic lab=vss}
T {Output and tail pull-downs nfet_01v8 W=0.42 L=1 settle in well under 1 us and leak little against 0.15 uA per side.} 0 1380 0 0 0.22 0.22 {}
