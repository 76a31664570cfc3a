v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_latch  StrongARM latch with NOR hold} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=clk}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=clr}
C {opin.sym} -400 -80 0 0 {name=p6 lab=q}
C {opin.sym} -400 -60 0 0 {name=p7 lab=qb}
T {PMOS inputs, because the preamplifier's outputs sit at 0.6 to 0.71 V.} 0 -200 0 0 0.22 0.22 {}
T {clk high evaluates, clk low resets all four nodes to vss. ob rises when inp > inn, which sets q.} 0 -175 0 0 0.22 0.22 {}
T {clks falls first and opens the input switches. clkb follows} -700 -60 0 0 0.22 0.22 {}
T {two inverters later and starts the evaluation.} -700 -35 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -680 30 2 0 {name=l1 lab=clks}
C {lab_pin.sym} -720 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -680 -30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} -680 0 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -680 70 2 0 {name=l5 lab=clks}
C {lab_pin.sym} -720 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -680 130 2 0 {name=l7 lab=vss}
C {lab_pin.sym} -680 100 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -540 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -520 30 2 0 {name=l9 lab=clkd}
C {lab_pin.sym} -560 0 0 0 {name=l10 lab=clks}
C {lab_pin.sym} -520 -30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} -520 0 2 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -540 100 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -520 70 2 0 {name=l13 lab=clkd}
C {lab_pin.sym} -560 100 0 0 {name=l14 lab=clks}
C {lab_pin.sym} -520 130 2 0 {name=l15 lab=vss}
C {lab_pin.sym} -520 100 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 2 0 {name=l17 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=clkd}
C {lab_pin.sym} 20 -30 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 2 0 {name=l21 lab=clkb}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=clkd}
C {lab_pin.sym} 20 130 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 100 2 0 {name=l24 lab=vss}
T {With the input switches open, the kick from the tail edge stays on gp and gn} -700 200 0 0 0.22 0.22 {}
T {instead of driving the preamplifier's outputs above its pair's sources.} -700 225 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 300 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -680 270 2 0 {name=l25 lab=inp}
C {lab_pin.sym} -720 300 0 0 {name=l26 lab=clks}
C {lab_pin.sym} -680 330 2 0 {name=l27 lab=gp}
C {lab_pin.sym} -680 300 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -540 300 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -520 270 2 0 {name=l29 lab=inn}
C {lab_pin.sym} -560 300 0 0 {name=l30 lab=clks}
C {lab_pin.sym} -520 330 2 0 {name=l31 lab=gn}
C {lab_pin.sym} -520 300 2 0 {name=l32 lab=vss}
T {Inputs are pfet_01v8_lvt W=4 L=1, because pfet_01v8 has no overdrive left at ss_cold with 0.71 V on its gate. 4 um2 gives 8 mV sigma, divided by the gain.} 160 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 30 2 0 {name=l33 lab=tail}
C {lab_pin.sym} 140 0 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 180 -30 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 180 0 2 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=M10 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 130 2 0 {name=l37 lab=da}
C {lab_pin.sym} 280 100 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 320 70 2 0 {name=l39 lab=tail}
C {lab_pin.sym} 320 100 2 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 100 0 0 {name=M11 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 130 2 0 {name=l41 lab=db}
C {lab_pin.sym} 420 100 0 0 {name=l42 lab=gn}
C {lab_pin.sym} 460 70 2 0 {name=l43 lab=tail}
C {lab_pin.sym} 460 100 2 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 250 2 0 {name=l45 lab=oa}
C {lab_pin.sym} 280 220 0 0 {name=l46 lab=ob}
C {lab_pin.sym} 320 190 2 0 {name=l47 lab=da}
C {lab_pin.sym} 320 220 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 220 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 250 2 0 {name=l49 lab=ob}
C {lab_pin.sym} 420 220 0 0 {name=l50 lab=oa}
C {lab_pin.sym} 460 190 2 0 {name=l51 lab=db}
C {lab_pin.sym} 460 220 2 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 310 2 0 {name=l53 lab=oa}
C {lab_pin.sym} 280 340 0 0 {name=l54 lab=ob}
C {lab_pin.sym} 320 370 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 340 2 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 340 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 310 2 0 {name=l57 lab=ob}
C {lab_pin.sym} 420 340 0 0 {name=l58 lab=oa}
C {lab_pin.sym} 460 370 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 460 340 2 0 {name=l60 lab=vss}
T {reset switches} 600 40 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 70 2 0 {name=l61 lab=da}
C {lab_pin.sym} 580 100 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 620 130 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 100 2 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 70 2 0 {name=l65 lab=db}
C {lab_pin.sym} 700 100 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 740 130 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 740 100 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 70 2 0 {name=l69 lab=oa}
C {lab_pin.sym} 820 100 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} 860 130 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 860 100 2 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 70 2 0 {name=l73 lab=ob}
C {lab_pin.sym} 940 100 0 0 {name=l74 lab=clkb}
C {lab_pin.sym} 980 130 2 0 {name=l75 lab=vss}
C {lab_pin.sym} 980 100 2 0 {name=l76 lab=vss}
T {Two inverters on each side keep the hold's state off oa and ob, where it would bias the next decision.} 0 460 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 2 0 {name=l77 lab=ia}
C {lab_pin.sym} -20 540 0 0 {name=l78 lab=oa}
C {lab_pin.sym} 20 510 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 20 540 2 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 2 0 {name=l81 lab=ia}
C {lab_pin.sym} -20 640 0 0 {name=l82 lab=oa}
C {lab_pin.sym} 20 670 2 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 640 2 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 540 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 570 2 0 {name=l85 lab=ra}
C {lab_pin.sym} 140 540 0 0 {name=l86 lab=ia}
C {lab_pin.sym} 180 510 2 0 {name=l87 lab=vdd}
C {lab_pin.sym} 180 540 2 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 640 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 610 2 0 {name=l89 lab=ra}
C {lab_pin.sym} 140 640 0 0 {name=l90 lab=ia}
C {lab_pin.sym} 180 670 2 0 {name=l91 lab=vss}
C {lab_pin.sym} 180 640 2 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 540 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 570 2 0 {name=l93 lab=ib}
C {lab_pin.sym} 500 540 0 0 {name=l94 lab=ob}
C {lab_pin.sym} 540 510 2 0 {name=l95 lab=vdd}
C {lab_pin.sym} 540 540 2 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 610 2 0 {name=l97 lab=ib}
C {lab_pin.sym} 500 640 0 0 {name=l98 lab=ob}
C {lab_pin.sym} 540 670 2 0 {name=l99 lab=vss}
C {lab_pin.sym} 540 640 2 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 540 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 570 2 0 {name=l101 lab=rb}
C {lab_pin.sym} 660 540 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 700 510 2 0 {name=l103 lab=vdd}
C {lab_pin.sym} 700 540 2 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 640 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 610 2 0 {name=l105 lab=rb}
C {lab_pin.sym} 660 640 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 700 670 2 0 {name=l107 lab=vss}
C {lab_pin.sym} 700 640 2 0 {name=l108 lab=vss}
T {The hold is q = NOR(ra, qb, clr) and qb = NOR(rb, q), so clr wins over a decision.} 0 720 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 2 0 {name=l109 lab=q1}
C {lab_pin.sym} -20 800 0 0 {name=l110 lab=clr}
C {lab_pin.sym} 20 770 2 0 {name=l111 lab=vdd}
C {lab_pin.sym} 20 800 2 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M29 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 910 2 0 {name=l113 lab=q2}
C {lab_pin.sym} -20 880 0 0 {name=l114 lab=ra}
C {lab_pin.sym} 20 850 2 0 {name=l115 lab=q1}
C {lab_pin.sym} 20 880 2 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M30 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 990 2 0 {name=l117 lab=q}
C {lab_pin.sym} -20 960 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 20 930 2 0 {name=l119 lab=q2}
C {lab_pin.sym} 20 960 2 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 880 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 850 2 0 {name=l121 lab=q}
C {lab_pin.sym} 140 880 0 0 {name=l122 lab=ra}
C {lab_pin.sym} 180 910 2 0 {name=l123 lab=vss}
C {lab_pin.sym} 180 880 2 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 880 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 850 2 0 {name=l125 lab=q}
C {lab_pin.sym} 260 880 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 300 910 2 0 {name=l127 lab=vss}
C {lab_pin.sym} 300 880 2 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 880 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 850 2 0 {name=l129 lab=q}
C {lab_pin.sym} 380 880 0 0 {name=l130 lab=clr}
C {lab_pin.sym} 420 910 2 0 {name=l131 lab=vss}
C {lab_pin.sym} 420 880 2 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M34 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 830 2 0 {name=l133 lab=qb1}
C {lab_pin.sym} 580 800 0 0 {name=l134 lab=rb}
C {lab_pin.sym} 620 770 2 0 {name=l135 lab=vdd}
C {lab_pin.sym} 620 800 2 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=M35 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 910 2 0 {name=l137 lab=qb}
C {lab_pin.sym} 580 880 0 0 {name=l138 lab=q}
C {lab_pin.sym} 620 850 2 0 {name=l139 lab=qb1}
C {lab_pin.sym} 620 880 2 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 880 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 850 2 0 {name=l141 lab=qb}
C {lab_pin.sym} 740 880 0 0 {name=l142 lab=rb}
C {lab_pin.sym} 780 910 2 0 {name=l143 lab=vss}
C {lab_pin.sym} 780 880 2 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 880 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 850 2 0 {name=l145 lab=qb}
C {lab_pin.sym} 860 880 0 0 {name=l146 lab=q}
C {lab_pin.sym} 900 910 2 0 {name=l147 lab=vss}
C {lab_pin.sym} 900 880 2 0 {name=l148 lab=vss}
T {Cw_ capacitors are wiring estimates for the schematic, removed once the cell is drawn} 0 1100 0 0 0.22 0.22 {}
C {capa.sym} 0 1160 0 0 {name=Cw_clks m=1 value=3f}
C {lab_pin.sym} 0 1130 0 0 {name=l149 lab=clks}
C {lab_pin.sym} 0 1190 0 0 {name=l150 lab=vss}
C {capa.sym} 120 1160 0 0 {name=Cw_clkd m=1 value=2f}
C {lab_pin.sym} 120 1130 0 0 {name=l151 lab=clkd}
C {lab_pin.sym} 120 1190 0 0 {name=l152 lab=vss}
C {capa.sym} 240 1160 0 0 {name=Cw_clkb m=1 value=3f}
C {lab_pin.sym} 240 1130 0 0 {name=l153 lab=clkb}
C {lab_pin.sym} 240 1190 0 0 {name=l154 lab=vss}
C {capa.sym} 360 1160 0 0 {name=Cw_gp m=1 value=2f}
C {lab_pin.sym} 360 1130 0 0 {name=l155 lab=gp}
C {lab_pin.sym} 360 1190 0 0 {name=l156 lab=vss}
C {capa.sym} 480 1160 0 0 {name=Cw_gn m=1 value=2f}
C {lab_pin.sym} 480 1130 0 0 {name=l157 lab=gn}
C {lab_pin.sym} 480 1190 0 0 {name=l158 lab=vss}
C {capa.sym} 600 1160 0 0 {name=Cw_tail m=1 value=2f}
C {lab_pin.sym} 600 1130 0 0 {name=l159 lab=tail}
C {lab_pin.sym} 600 1190 0 0 {name=l160 lab=vss}
C {capa.sym} 720 1160 0 0 {name=Cw_da m=1 value=2f}
C {lab_pin.sym} 720 1130 0 0 {name=l161 lab=da}
C {lab_pin.sym} 720 1190 0 0 {name=l162 lab=vss}
C {capa.sym} 840 1160 0 0 {name=Cw_db m=1 value=2f}
C {lab_pin.sym} 840 1130 0 0 {name=l163 lab=db}
C {lab_pin.sym} 840 1190 0 0 {name=l164 lab=vss}
C {capa.sym} 960 1160 0 0 {name=Cw_oa m=1 value=3f}
C {lab_pin.sym} 960 1130 0 0 {name=l165 lab=oa}
C {lab_pin.sym} 960 1190 0 0 {name=l166 lab=vss}
C {capa.sym} 1080 1160 0 0 {name=Cw_ob m=1 value=3f}
C {lab_pin.sym} 1080 1130 0 0 {name=l167 lab=ob}
C {lab_pin.sym} 1080 1190 0 0 {name=l168 lab=vss}
C {capa.sym} 1200 1160 0 0 {name=Cw_ra m=1 value=3f}
C {lab_pin.sym} 1200 1130 0 0 {name=l169 lab=ra}
C {lab_pin.sym} 1200 1190 0 0 {name=l170 lab=vss}
C {capa.sym} 1320 1160 0 0 {name=Cw_rb m=1 value=3f}
C {lab_pin.sym} 1320 1130 0 0 {name=l171 lab=rb}
C {lab_pin.sym} 1320 1190 0 0 {name=l172 lab=vss}
T {clr also pulls the tail to vss, because clkb high leaves it floating between two off devices.} 0 1240 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 0 {name=l173 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1330 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l175 sig_type=std_logic lab=clr}
C {lab_pin.sym} 20 1300 0 0 {name=l176 sig_type=std_logic lab=vss}
