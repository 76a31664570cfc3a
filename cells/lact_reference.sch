v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_reference  4 ln8 nVT reference, four lvt pairs} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=nbias}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=pbias}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=pd}
C {opin.sym} -400 -100 0 0 {name=p5 lab=vref}
T {Every lvt device is the integrators' unit W=40 L=4, bulk to its own source (isolated p-well).} 0 -200 0 0 0.22 0.22 {}
T {Each pair is 1 unit against 8 units at 1 uA, so Vref = 4 ln8 nVT. 8-unit devices repeat the instance.} 0 -175 0 0 0.22 0.22 {}
T {1 uA keeps the pair densities around the integrators' 0.62 uA, so Vref follows their nVT over corners, and settles the 8-unit gates within the bias wait.} 0 -125 0 0 0.22 0.22 {}
T {Loop from vss: up two 1-unit diodes to g2, down pair b to t1, up and down pair c to t2, up pair d to g4, down pair d to t3, down pair a to vref.} 0 -150 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=g2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g2}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=g1}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=g1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M2 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 2 0 {name=l5 lab=g1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=g1}
C {lab_pin.sym} 20 130 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 2 0 {name=l8 lab=vss}
T {one feed sets both column diodes} -40 160 0 0 0.22 0.22 {}
T {pair b, 8 units} 200 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M3 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 2 0 {name=l9 lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=g2}
C {lab_pin.sym} 220 30 2 0 {name=l11 lab=t1}
C {lab_pin.sym} 220 0 2 0 {name=l12 lab=t1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=M4 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -30 2 0 {name=l13 lab=x}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=g2}
C {lab_pin.sym} 340 30 2 0 {name=l15 lab=t1}
C {lab_pin.sym} 340 0 2 0 {name=l16 lab=t1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=M5 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 -30 2 0 {name=l17 lab=x}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=g2}
C {lab_pin.sym} 460 30 2 0 {name=l19 lab=t1}
C {lab_pin.sym} 460 0 2 0 {name=l20 lab=t1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=M6 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -30 2 0 {name=l21 lab=x}
C {lab_pin.sym} 540 0 0 0 {name=l22 lab=g2}
C {lab_pin.sym} 580 30 2 0 {name=l23 lab=t1}
C {lab_pin.sym} 580 0 2 0 {name=l24 lab=t1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 0 0 0 {name=M7 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 -30 2 0 {name=l25 lab=x}
C {lab_pin.sym} 660 0 0 0 {name=l26 lab=g2}
C {lab_pin.sym} 700 30 2 0 {name=l27 lab=t1}
C {lab_pin.sym} 700 0 2 0 {name=l28 lab=t1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M8 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 2 0 {name=l29 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=g2}
C {lab_pin.sym} 820 30 2 0 {name=l31 lab=t1}
C {lab_pin.sym} 820 0 2 0 {name=l32 lab=t1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 0 0 0 {name=M9 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 -30 2 0 {name=l33 lab=x}
C {lab_pin.sym} 900 0 0 0 {name=l34 lab=g2}
C {lab_pin.sym} 940 30 2 0 {name=l35 lab=t1}
C {lab_pin.sym} 940 0 2 0 {name=l36 lab=t1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M10 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 2 0 {name=l37 lab=x}
C {lab_pin.sym} 1020 0 0 0 {name=l38 lab=g2}
C {lab_pin.sym} 1060 30 2 0 {name=l39 lab=t1}
C {lab_pin.sym} 1060 0 2 0 {name=l40 lab=t1}
T {pair c, 8 units} 200 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=M11 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 230 2 0 {name=l41 lab=x}
C {lab_pin.sym} 180 260 0 0 {name=l42 lab=g3}
C {lab_pin.sym} 220 290 2 0 {name=l43 lab=t2}
C {lab_pin.sym} 220 260 2 0 {name=l44 lab=t2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 260 0 0 {name=M12 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 230 2 0 {name=l45 lab=x}
C {lab_pin.sym} 300 260 0 0 {name=l46 lab=g3}
C {lab_pin.sym} 340 290 2 0 {name=l47 lab=t2}
C {lab_pin.sym} 340 260 2 0 {name=l48 lab=t2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 260 0 0 {name=M13 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 230 2 0 {name=l49 lab=x}
C {lab_pin.sym} 420 260 0 0 {name=l50 lab=g3}
C {lab_pin.sym} 460 290 2 0 {name=l51 lab=t2}
C {lab_pin.sym} 460 260 2 0 {name=l52 lab=t2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 260 0 0 {name=M14 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 230 2 0 {name=l53 lab=x}
C {lab_pin.sym} 540 260 0 0 {name=l54 lab=g3}
C {lab_pin.sym} 580 290 2 0 {name=l55 lab=t2}
C {lab_pin.sym} 580 260 2 0 {name=l56 lab=t2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 260 0 0 {name=M15 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 230 2 0 {name=l57 lab=x}
C {lab_pin.sym} 660 260 0 0 {name=l58 lab=g3}
C {lab_pin.sym} 700 290 2 0 {name=l59 lab=t2}
C {lab_pin.sym} 700 260 2 0 {name=l60 lab=t2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 260 0 0 {name=M16 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 230 2 0 {name=l61 lab=x}
C {lab_pin.sym} 780 260 0 0 {name=l62 lab=g3}
C {lab_pin.sym} 820 290 2 0 {name=l63 lab=t2}
C {lab_pin.sym} 820 260 2 0 {name=l64 lab=t2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 260 0 0 {name=M17 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 230 2 0 {name=l65 lab=x}
C {lab_pin.sym} 900 260 0 0 {name=l66 lab=g3}
C {lab_pin.sym} 940 290 2 0 {name=l67 lab=t2}
C {lab_pin.sym} 940 260 2 0 {name=l68 lab=t2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 260 0 0 {name=M18 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 230 2 0 {name=l69 lab=x}
C {lab_pin.sym} 1020 260 0 0 {name=l70 lab=g3}
C {lab_pin.sym} 1060 290 2 0 {name=l71 lab=t2}
C {lab_pin.sym} 1060 260 2 0 {name=l72 lab=t2}
T {pair d, 8 units} 200 460 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 520 0 0 {name=M19 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 490 2 0 {name=l73 lab=x}
C {lab_pin.sym} 180 520 0 0 {name=l74 lab=g4}
C {lab_pin.sym} 220 550 2 0 {name=l75 lab=t3}
C {lab_pin.sym} 220 520 2 0 {name=l76 lab=t3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 520 0 0 {name=M20 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 490 2 0 {name=l77 lab=x}
C {lab_pin.sym} 300 520 0 0 {name=l78 lab=g4}
C {lab_pin.sym} 340 550 2 0 {name=l79 lab=t3}
C {lab_pin.sym} 340 520 2 0 {name=l80 lab=t3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 520 0 0 {name=M21 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 490 2 0 {name=l81 lab=x}
C {lab_pin.sym} 420 520 0 0 {name=l82 lab=g4}
C {lab_pin.sym} 460 550 2 0 {name=l83 lab=t3}
C {lab_pin.sym} 460 520 2 0 {name=l84 lab=t3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 520 0 0 {name=M22 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 490 2 0 {name=l85 lab=x}
C {lab_pin.sym} 540 520 0 0 {name=l86 lab=g4}
C {lab_pin.sym} 580 550 2 0 {name=l87 lab=t3}
C {lab_pin.sym} 580 520 2 0 {name=l88 lab=t3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 520 0 0 {name=M23 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 490 2 0 {name=l89 lab=x}
C {lab_pin.sym} 660 520 0 0 {name=l90 lab=g4}
C {lab_pin.sym} 700 550 2 0 {name=l91 lab=t3}
C {lab_pin.sym} 700 520 2 0 {name=l92 lab=t3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 520 0 0 {name=M24 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 490 2 0 {name=l93 lab=x}
C {lab_pin.sym} 780 520 0 0 {name=l94 lab=g4}
C {lab_pin.sym} 820 550 2 0 {name=l95 lab=t3}
C {lab_pin.sym} 820 520 2 0 {name=l96 lab=t3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 520 0 0 {name=M25 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 490 2 0 {name=l97 lab=x}
C {lab_pin.sym} 900 520 0 0 {name=l98 lab=g4}
C {lab_pin.sym} 940 550 2 0 {name=l99 lab=t3}
C {lab_pin.sym} 940 520 2 0 {name=l100 lab=t3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 520 0 0 {name=M26 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 490 2 0 {name=l101 lab=x}
C {lab_pin.sym} 1020 520 0 0 {name=l102 lab=g4}
C {lab_pin.sym} 1060 550 2 0 {name=l103 lab=t3}
C {lab_pin.sym} 1060 520 2 0 {name=l104 lab=t3}
T {pair a, 8 units, diode in series} 200 720 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 780 0 0 {name=M27 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 750 2 0 {name=l105 lab=t3}
C {lab_pin.sym} 180 780 0 0 {name=l106 lab=t3}
C {lab_pin.sym} 220 810 2 0 {name=l107 lab=vref}
C {lab_pin.sym} 220 780 2 0 {name=l108 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 780 0 0 {name=M28 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 750 2 0 {name=l109 lab=t3}
C {lab_pin.sym} 300 780 0 0 {name=l110 lab=t3}
C {lab_pin.sym} 340 810 2 0 {name=l111 lab=vref}
C {lab_pin.sym} 340 780 2 0 {name=l112 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 780 0 0 {name=M29 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 750 2 0 {name=l113 lab=t3}
C {lab_pin.sym} 420 780 0 0 {name=l114 lab=t3}
C {lab_pin.sym} 460 810 2 0 {name=l115 lab=vref}
C {lab_pin.sym} 460 780 2 0 {name=l116 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 780 0 0 {name=M30 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 750 2 0 {name=l117 lab=t3}
C {lab_pin.sym} 540 780 0 0 {name=l118 lab=t3}
C {lab_pin.sym} 580 810 2 0 {name=l119 lab=vref}
C {lab_pin.sym} 580 780 2 0 {name=l120 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 780 0 0 {name=M31 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 750 2 0 {name=l121 lab=t3}
C {lab_pin.sym} 660 780 0 0 {name=l122 lab=t3}
C {lab_pin.sym} 700 810 2 0 {name=l123 lab=vref}
C {lab_pin.sym} 700 780 2 0 {name=l124 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 780 0 0 {name=M32 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 750 2 0 {name=l125 lab=t3}
C {lab_pin.sym} 780 780 0 0 {name=l126 lab=t3}
C {lab_pin.sym} 820 810 2 0 {name=l127 lab=vref}
C {lab_pin.sym} 820 780 2 0 {name=l128 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 780 0 0 {name=M33 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 750 2 0 {name=l129 lab=t3}
C {lab_pin.sym} 900 780 0 0 {name=l130 lab=t3}
C {lab_pin.sym} 940 810 2 0 {name=l131 lab=vref}
C {lab_pin.sym} 940 780 2 0 {name=l132 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 780 0 0 {name=M34 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 750 2 0 {name=l133 lab=t3}
C {lab_pin.sym} 1020 780 0 0 {name=l134 lab=t3}
C {lab_pin.sym} 1060 810 2 0 {name=l135 lab=vref}
C {lab_pin.sym} 1060 780 2 0 {name=l136 lab=vref}
T {pair c, 1 unit} 1200 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M35 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 2 0 {name=l137 lab=g3}
C {lab_pin.sym} 1180 0 0 0 {name=l138 lab=g3}
C {lab_pin.sym} 1220 30 2 0 {name=l139 lab=t1}
C {lab_pin.sym} 1220 0 2 0 {name=l140 lab=t1}
T {pair d, 1 unit} 1200 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 260 0 0 {name=M36 L=4 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 230 2 0 {name=l141 lab=g4}
C {lab_pin.sym} 1180 260 0 0 {name=l142 lab=g4}
C {lab_pin.sym} 1220 290 2 0 {name=l143 lab=t2}
C {lab_pin.sym} 1220 260 2 0 {name=l144 lab=t2}
T {8-unit drains sit on x rather than vdd, so barrier lowering does not move Vref with the supply.} 200 1000 0 0 0.22 0.22 {}
T {In the layout each group's deep n-well ties to its own gate net (t3, g2, g3, g4), so the 0.43 pF to the p-well does not load the follower's source.} 200 1025 0 0 0.22 0.22 {}
T {Sinks are two nfet_01v8 W=8 L=4 in series at about 1 uA from nbias. Only their ratios matter.} 0 1140 0 0 0.22 0.22 {}
T {t1 and t2 take two sinks each because a 1-unit source shares the node} 0 1165 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M37 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 2 0 {name=l145 lab=t1}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=nb}
C {lab_pin.sym} 20 1230 2 0 {name=l147 lab=sa1}
C {lab_pin.sym} 20 1200 2 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M38 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1250 2 0 {name=l149 lab=sa1}
C {lab_pin.sym} -20 1280 0 0 {name=l150 lab=nb}
C {lab_pin.sym} 20 1310 2 0 {name=l151 lab=vss}
C {lab_pin.sym} 20 1280 2 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 1200 0 0 {name=M39 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 1170 2 0 {name=l153 lab=t1}
C {lab_pin.sym} 100 1200 0 0 {name=l154 lab=nb}
C {lab_pin.sym} 140 1230 2 0 {name=l155 lab=sb1}
C {lab_pin.sym} 140 1200 2 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 1280 0 0 {name=M40 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 1250 2 0 {name=l157 lab=sb1}
C {lab_pin.sym} 100 1280 0 0 {name=l158 lab=nb}
C {lab_pin.sym} 140 1310 2 0 {name=l159 lab=vss}
C {lab_pin.sym} 140 1280 2 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 1200 0 0 {name=M41 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 1170 2 0 {name=l161 lab=t2}
C {lab_pin.sym} 220 1200 0 0 {name=l162 lab=nb}
C {lab_pin.sym} 260 1230 2 0 {name=l163 lab=sc1}
C {lab_pin.sym} 260 1200 2 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 1280 0 0 {name=M42 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 1250 2 0 {name=l165 lab=sc1}
C {lab_pin.sym} 220 1280 0 0 {name=l166 lab=nb}
C {lab_pin.sym} 260 1310 2 0 {name=l167 lab=vss}
C {lab_pin.sym} 260 1280 2 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=M43 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1170 2 0 {name=l169 lab=t2}
C {lab_pin.sym} 340 1200 0 0 {name=l170 lab=nb}
C {lab_pin.sym} 380 1230 2 0 {name=l171 lab=sd1}
C {lab_pin.sym} 380 1200 2 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1280 0 0 {name=M44 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1250 2 0 {name=l173 lab=sd1}
C {lab_pin.sym} 340 1280 0 0 {name=l174 lab=nb}
C {lab_pin.sym} 380 1310 2 0 {name=l175 lab=vss}
C {lab_pin.sym} 380 1280 2 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1200 0 0 {name=M45 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 1170 2 0 {name=l177 lab=vref}
C {lab_pin.sym} 460 1200 0 0 {name=l178 lab=nb}
C {lab_pin.sym} 500 1230 2 0 {name=l179 lab=se1}
C {lab_pin.sym} 500 1200 2 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1280 0 0 {name=M46 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 1250 2 0 {name=l181 lab=se1}
C {lab_pin.sym} 460 1280 0 0 {name=l182 lab=nb}
C {lab_pin.sym} 500 1310 2 0 {name=l183 lab=vss}
C {lab_pin.sym} 500 1280 2 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M47 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1170 2 0 {name=l185 lab=fa}
C {lab_pin.sym} 580 1200 0 0 {name=l186 lab=nb}
C {lab_pin.sym} 620 1230 2 0 {name=l187 lab=sf1}
C {lab_pin.sym} 620 1200 2 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=M48 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1250 2 0 {name=l189 lab=sf1}
C {lab_pin.sym} 580 1280 0 0 {name=l190 lab=nb}
C {lab_pin.sym} 620 1310 2 0 {name=l191 lab=vss}
C {lab_pin.sym} 620 1280 2 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=M49 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1170 2 0 {name=l193 lab=fc}
C {lab_pin.sym} 700 1200 0 0 {name=l194 lab=nb}
C {lab_pin.sym} 740 1230 2 0 {name=l195 lab=sg1}
C {lab_pin.sym} 740 1200 2 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1280 0 0 {name=M50 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1250 2 0 {name=l197 lab=sg1}
C {lab_pin.sym} 700 1280 0 0 {name=l198 lab=nb}
C {lab_pin.sym} 740 1310 2 0 {name=l199 lab=vss}
C {lab_pin.sym} 740 1280 2 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=M51 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1170 2 0 {name=l201 lab=fd}
C {lab_pin.sym} 820 1200 0 0 {name=l202 lab=nb}
C {lab_pin.sym} 860 1230 2 0 {name=l203 lab=sh1}
C {lab_pin.sym} 860 1200 2 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1280 0 0 {name=M52 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1250 2 0 {name=l205 lab=sh1}
C {lab_pin.sym} 820 1280 0 0 {name=l206 lab=nb}
C {lab_pin.sym} 860 1310 2 0 {name=l207 lab=vss}
C {lab_pin.sym} 860 1280 2 0 {name=l208 lab=vss}
T {Each feed mirror copies its own sink, so every loop current comes from nbias alone} 0 1590 0 0 0.22 0.22 {}
T {and pbias never enters a ratio. pfet_01v8 W=8 L=16 gives 0.6% mirror matching.} 0 1615 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1650 0 0 {name=M53 L=16 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1680 2 0 {name=l209 lab=fa}
C {lab_pin.sym} -20 1650 0 0 {name=l210 lab=fa}
C {lab_pin.sym} 20 1620 2 0 {name=l211 lab=vdd}
C {lab_pin.sym} 20 1650 2 0 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 1650 0 0 {name=M54 L=16 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 1680 2 0 {name=l213 lab=g2}
C {lab_pin.sym} 100 1650 0 0 {name=l214 lab=fa}
C {lab_pin.sym} 140 1620 2 0 {name=l215 lab=vdd}
C {lab_pin.sym} 140 1650 2 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1650 0 0 {name=M55 L=16 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1680 2 0 {name=l217 lab=fc}
C {lab_pin.sym} 280 1650 0 0 {name=l218 lab=fc}
C {lab_pin.sym} 320 1620 2 0 {name=l219 lab=vdd}
C {lab_pin.sym} 320 1650 2 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1650 0 0 {name=M56 L=16 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 1680 2 0 {name=l221 lab=g3}
C {lab_pin.sym} 400 1650 0 0 {name=l222 lab=fc}
C {lab_pin.sym} 440 1620 2 0 {name=l223 lab=vdd}
C {lab_pin.sym} 440 1650 2 0 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1650 0 0 {name=M57 L=16 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1680 2 0 {name=l225 lab=fd}
C {lab_pin.sym} 580 1650 0 0 {name=l226 lab=fd}
C {lab_pin.sym} 620 1620 2 0 {name=l227 lab=vdd}
C {lab_pin.sym} 620 1650 2 0 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1650 0 0 {name=M58 L=16 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1680 2 0 {name=l229 lab=g4}
C {lab_pin.sym} 700 1650 0 0 {name=l230 lab=fd}
C {lab_pin.sym} 740 1620 2 0 {name=l231 lab=vdd}
C {lab_pin.sym} 740 1650 2 0 {name=l232 lab=vdd}
T {The x clamp takes 8 uA from pbias against three 1 uA drains, and its W=10 L=0.15 shunt holds x one Vsg above g1. The surplus charges the drawn p-wells at wake. The shunt keeps the density of a W=2 device at 1 uA, so x and vref stay where a 4 uA clamp put them.} 1000 1590 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1650 0 0 {name=M59 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1680 2 0 {name=l233 lab=x}
C {lab_pin.sym} 980 1650 0 0 {name=l234 lab=pb}
C {lab_pin.sym} 1020 1620 2 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1020 1650 2 0 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1650 0 0 {name=M60 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 1680 2 0 {name=l237 lab=x}
C {lab_pin.sym} 1100 1650 0 0 {name=l238 lab=pb}
C {lab_pin.sym} 1140 1620 2 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1140 1650 2 0 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1650 0 0 {name=M61 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 1680 2 0 {name=l241 lab=x}
C {lab_pin.sym} 1220 1650 0 0 {name=l242 lab=pb}
C {lab_pin.sym} 1260 1620 2 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1260 1650 2 0 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1650 0 0 {name=M62 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 1680 2 0 {name=l245 lab=x}
C {lab_pin.sym} 1340 1650 0 0 {name=l246 lab=pb}
C {lab_pin.sym} 1380 1620 2 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1380 1650 2 0 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1650 0 0 {name=M75 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 1680 2 0 {name=l301 lab=x}
C {lab_pin.sym} 1460 1650 0 0 {name=l302 lab=pb}
C {lab_pin.sym} 1500 1620 2 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1500 1650 2 0 {name=l304 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1650 0 0 {name=M76 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1680 2 0 {name=l305 lab=x}
C {lab_pin.sym} 1580 1650 0 0 {name=l306 lab=pb}
C {lab_pin.sym} 1620 1620 2 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1620 1650 2 0 {name=l308 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 1650 0 0 {name=M77 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1740 1680 2 0 {name=l309 lab=x}
C {lab_pin.sym} 1700 1650 0 0 {name=l310 lab=pb}
C {lab_pin.sym} 1740 1620 2 0 {name=l311 lab=vdd}
C {lab_pin.sym} 1740 1650 2 0 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1650 0 0 {name=M78 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 1680 2 0 {name=l313 lab=x}
C {lab_pin.sym} 1820 1650 0 0 {name=l314 lab=pb}
C {lab_pin.sym} 1860 1620 2 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1860 1650 2 0 {name=l316 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1770 0 0 {name=M63 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1800 2 0 {name=l249 lab=vss}
C {lab_pin.sym} 980 1770 0 0 {name=l250 lab=g1}
C {lab_pin.sym} 1020 1740 2 0 {name=l251 lab=x}
C {lab_pin.sym} 1020 1770 2 0 {name=l252 lab=x}
T {pd high pulls the local bias gates to their rails, so no branch conducts} 0 1940 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M64 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2030 2 0 {name=l253 lab=pdb}
C {lab_pin.sym} -20 2000 0 0 {name=l254 lab=pd}
C {lab_pin.sym} 20 1970 2 0 {name=l255 lab=vdd}
C {lab_pin.sym} 20 2000 2 0 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M65 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2070 2 0 {name=l257 lab=pdb}
C {lab_pin.sym} -20 2100 0 0 {name=l258 lab=pd}
C {lab_pin.sym} 20 2130 2 0 {name=l259 lab=vss}
C {lab_pin.sym} 20 2100 2 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 2000 0 0 {name=M66 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1970 2 0 {name=l261 lab=nbias}
C {lab_pin.sym} 140 2000 0 0 {name=l262 lab=pdb}
C {lab_pin.sym} 180 2030 2 0 {name=l263 lab=nb}
C {lab_pin.sym} 180 2000 2 0 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 2100 0 0 {name=M67 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 2070 2 0 {name=l265 lab=nb}
C {lab_pin.sym} 140 2100 0 0 {name=l266 lab=pd}
C {lab_pin.sym} 180 2130 2 0 {name=l267 lab=vss}
C {lab_pin.sym} 180 2100 2 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 2000 0 0 {name=M68 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 1970 2 0 {name=l269 lab=pbias}
C {lab_pin.sym} 300 2000 0 0 {name=l270 lab=pdb}
C {lab_pin.sym} 340 2030 2 0 {name=l271 lab=pb}
C {lab_pin.sym} 340 2000 2 0 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 2100 0 0 {name=M69 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 2130 2 0 {name=l273 lab=pb}
C {lab_pin.sym} 300 2100 0 0 {name=l274 lab=pdb}
C {lab_pin.sym} 340 2070 2 0 {name=l275 lab=vdd}
C {lab_pin.sym} 340 2100 2 0 {name=l276 lab=vdd}
T {Mirror gates are pulled up too, because their diodes alone would let the current die away as 1/t.} 700 1940 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2000 0 0 {name=M70 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 2030 2 0 {name=l277 lab=fa}
C {lab_pin.sym} 680 2000 0 0 {name=l278 lab=pdb}
C {lab_pin.sym} 720 1970 2 0 {name=l279 lab=vdd}
C {lab_pin.sym} 720 2000 2 0 {name=l280 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 2000 0 0 {name=M71 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 2030 2 0 {name=l281 lab=fc}
C {lab_pin.sym} 840 2000 0 0 {name=l282 lab=pdb}
C {lab_pin.sym} 880 1970 2 0 {name=l283 lab=vdd}
C {lab_pin.sym} 880 2000 2 0 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2000 0 0 {name=M72 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 2030 2 0 {name=l285 lab=fd}
C {lab_pin.sym} 1000 2000 0 0 {name=l286 lab=pdb}
C {lab_pin.sym} 1040 1970 2 0 {name=l287 lab=vdd}
C {lab_pin.sym} 1040 2000 2 0 {name=l288 lab=vdd}
T {vref is held at vss in power-down, so a second wake starts from the same level.} 1200 1890 0 0 0.22 0.22 {}
T {W=0.42 L=0.5: the narrowest switch, long enough that its off leakage cannot move vref.} 1200 1915 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M73 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1970 2 0 {name=l289 lab=vref}
C {lab_pin.sym} 1180 2000 0 0 {name=l290 lab=pd}
C {lab_pin.sym} 1220 2030 2 0 {name=l291 lab=vss}
C {lab_pin.sym} 1220 2000 2 0 {name=l292 lab=vss}
