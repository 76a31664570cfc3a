v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_buffer  controller to analog inverters} 0 -400 0 0 0.5 0.5 {}
T {Two inverters per line give real edges and the complement. d0 to d5 are NAND(b0b to b5b, pdb). Cw_* are wiring estimates.} 0 -340 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=c0}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=c1}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=c2}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=c3}
C {ipin.sym} -300 -180 0 0 {name=p6 lab=c4}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=c5}
C {ipin.sym} -300 -140 0 0 {name=p8 lab=rsti}
C {ipin.sym} -300 -120 0 0 {name=p9 lab=runi}
C {ipin.sym} -300 -100 0 0 {name=p10 lab=firei}
C {ipin.sym} -300 -80 0 0 {name=p11 lab=boosti}
C {ipin.sym} -300 -60 0 0 {name=p12 lab=pdi}
C {opin.sym} -300 -40 0 0 {name=p13 lab=d0}
C {opin.sym} -300 -20 0 0 {name=p14 lab=d1}
C {opin.sym} -300 0 0 0 {name=p15 lab=d2}
C {opin.sym} -300 20 0 0 {name=p16 lab=d3}
C {opin.sym} -300 40 0 0 {name=p17 lab=d4}
C {opin.sym} -300 60 0 0 {name=p18 lab=d5}
C {opin.sym} -300 80 0 0 {name=p19 lab=b0b}
C {opin.sym} -300 100 0 0 {name=p20 lab=b1b}
C {opin.sym} -300 120 0 0 {name=p21 lab=b2b}
C {opin.sym} -300 140 0 0 {name=p22 lab=b3b}
C {opin.sym} -300 160 0 0 {name=p23 lab=b4b}
C {opin.sym} -300 180 0 0 {name=p24 lab=b5b}
C {opin.sym} -300 200 0 0 {name=p25 lab=rst}
C {opin.sym} -300 220 0 0 {name=p26 lab=run}
C {opin.sym} -300 240 0 0 {name=p27 lab=runb}
C {opin.sym} -300 260 0 0 {name=p28 lab=fire}
C {opin.sym} -300 280 0 0 {name=p29 lab=boost}
C {opin.sym} -300 300 0 0 {name=p30 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1b0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {minimum inverter} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1b0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=c0}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2b0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=d0}
C {lab_pin.sym} 620 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {2x drive for 5 ns edges into the switch gates} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2b0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=d0}
C {lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=b0b}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {capa.sym} 1200 0 0 0 {name=Cw_d0 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP1b1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 30 0 0 {name=l19 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 1520 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1520 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1b1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP2b1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 0 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 170 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l29 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 320 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2b1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 0 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 230 0 0 {name=l32 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 580 200 0 0 {name=l33 sig_type=std_logic lab=b1b}
C {lab_pin.sym} 620 200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 900 200 0 0 {name=Cw_d1 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 170 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} 900 230 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP1b2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 230 0 0 {name=l37 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 1220 170 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l39 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN1b2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 0 {name=l41 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 1520 230 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l43 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1520 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP2b2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l45 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 370 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l47 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 20 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN2b2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 0 {name=l49 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 430 0 0 {name=l50 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 280 400 0 0 {name=l51 sig_type=std_logic lab=b2b}
C {lab_pin.sym} 320 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 600 400 0 0 {name=Cw_d2 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 370 0 0 {name=l53 sig_type=std_logic lab=d2}
C {lab_pin.sym} 600 430 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MP1b3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 430 0 0 {name=l55 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 920 370 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l57 sig_type=std_logic lab=c3}
C {lab_pin.sym} 920 400 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN1b3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 0 {name=l59 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 1220 430 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l61 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1220 400 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MP2b3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 430 0 0 {name=l63 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1520 370 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l65 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 1520 400 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN2b3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l67 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 630 0 0 {name=l68 sig_type=std_logic lab=dn3}
C {lab_pin.sym} -20 600 0 0 {name=l69 sig_type=std_logic lab=b3b}
C {lab_pin.sym} 20 600 0 0 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 300 600 0 0 {name=Cw_d3 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 570 0 0 {name=l71 sig_type=std_logic lab=d3}
C {lab_pin.sym} 300 630 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP1b4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 630 0 0 {name=l73 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 620 570 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l75 sig_type=std_logic lab=c4}
C {lab_pin.sym} 620 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN1b4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 0 {name=l77 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 920 630 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l79 sig_type=std_logic lab=c4}
C {lab_pin.sym} 920 600 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP2b4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 630 0 0 {name=l81 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1220 570 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l83 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 1220 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN2b4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 570 0 0 {name=l85 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1520 630 0 0 {name=l86 sig_type=std_logic lab=dn4}
C {lab_pin.sym} 1480 600 0 0 {name=l87 sig_type=std_logic lab=b4b}
C {lab_pin.sym} 1520 600 0 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 0 800 0 0 {name=Cw_d4 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 770 0 0 {name=l89 sig_type=std_logic lab=d4}
C {lab_pin.sym} 0 830 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MP1b5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 830 0 0 {name=l91 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 320 770 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l93 sig_type=std_logic lab=c5}
C {lab_pin.sym} 320 800 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MN1b5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 0 {name=l95 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 620 830 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l97 sig_type=std_logic lab=c5}
C {lab_pin.sym} 620 800 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MP2b5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 830 0 0 {name=l99 sig_type=std_logic lab=d5}
C {lab_pin.sym} 920 770 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l101 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 920 800 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MN2b5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 0 {name=l103 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1220 830 0 0 {name=l104 sig_type=std_logic lab=dn5}
C {lab_pin.sym} 1180 800 0 0 {name=l105 sig_type=std_logic lab=b5b}
C {lab_pin.sym} 1220 800 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 1500 800 0 0 {name=Cw_d5 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 770 0 0 {name=l107 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1500 830 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP1rst L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1030 0 0 {name=l109 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 970 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l111 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 20 1000 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MN1rst L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 970 0 0 {name=l113 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 320 1030 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l115 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 320 1000 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MP2rst L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1030 0 0 {name=l117 sig_type=std_logic lab=rst}
C {lab_pin.sym} 620 970 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l119 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 1000 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MN2rst L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 0 {name=l121 sig_type=std_logic lab=rst}
C {lab_pin.sym} 920 1030 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1000 0 0 {name=l123 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 920 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1000 0 0 {name=Cw_rst m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 970 0 0 {name=l125 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1200 1030 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MP1run L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1030 0 0 {name=l127 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1520 970 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l129 sig_type=std_logic lab=runi}
C {lab_pin.sym} 1520 1000 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN1run L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 0 {name=l131 sig_type=std_logic lab=runb}
C {lab_pin.sym} 20 1230 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l133 sig_type=std_logic lab=runi}
C {lab_pin.sym} 20 1200 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MP2run L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1230 0 0 {name=l135 sig_type=std_logic lab=run}
C {lab_pin.sym} 320 1170 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l137 sig_type=std_logic lab=runb}
C {lab_pin.sym} 320 1200 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MN2run L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1170 0 0 {name=l139 sig_type=std_logic lab=run}
C {lab_pin.sym} 620 1230 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l141 sig_type=std_logic lab=runb}
C {lab_pin.sym} 620 1200 0 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 900 1200 0 0 {name=Cw_run m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 1170 0 0 {name=l143 sig_type=std_logic lab=run}
C {lab_pin.sym} 900 1230 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP1fire L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1230 0 0 {name=l145 sig_type=std_logic lab=fireb}
C {lab_pin.sym} 1220 1170 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l147 sig_type=std_logic lab=firei}
C {lab_pin.sym} 1220 1200 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MN1fire L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1170 0 0 {name=l149 sig_type=std_logic lab=fireb}
C {lab_pin.sym} 1520 1230 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1200 0 0 {name=l151 sig_type=std_logic lab=firei}
C {lab_pin.sym} 1520 1200 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP2fire L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1430 0 0 {name=l153 sig_type=std_logic lab=fire}
C {lab_pin.sym} 20 1370 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l155 sig_type=std_logic lab=fireb}
C {lab_pin.sym} 20 1400 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MN2fire L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1370 0 0 {name=l157 sig_type=std_logic lab=fire}
C {lab_pin.sym} 320 1430 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l159 sig_type=std_logic lab=fireb}
C {lab_pin.sym} 320 1400 0 0 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} 600 1400 0 0 {name=Cw_fire m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1370 0 0 {name=l161 sig_type=std_logic lab=fire}
C {lab_pin.sym} 600 1430 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MP1boost L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1430 0 0 {name=l163 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 920 1370 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1400 0 0 {name=l165 sig_type=std_logic lab=boosti}
C {lab_pin.sym} 920 1400 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MN1boost L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1370 0 0 {name=l167 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 1220 1430 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l169 sig_type=std_logic lab=boosti}
C {lab_pin.sym} 1220 1400 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MP2boost L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1430 0 0 {name=l171 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1520 1370 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l173 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 1520 1400 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN2boost L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 0 {name=l175 sig_type=std_logic lab=boost}
C {lab_pin.sym} 20 1630 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l177 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 20 1600 0 0 {name=l178 sig_type=std_logic lab=vss}
C {capa.sym} 300 1600 0 0 {name=Cw_boost m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 1570 0 0 {name=l179 sig_type=std_logic lab=boost}
C {lab_pin.sym} 300 1630 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MP1pd L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1630 0 0 {name=l181 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 1570 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l183 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 620 1600 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MN1pd L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1570 0 0 {name=l185 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 920 1630 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1600 0 0 {name=l187 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 920 1600 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MP2pd L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1630 0 0 {name=l189 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 1570 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l191 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 1600 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MN2pd L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1570 0 0 {name=l193 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 1630 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1600 0 0 {name=l195 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 1600 0 0 {name=l196 sig_type=std_logic lab=vss}
C {capa.sym} 0 1800 0 0 {name=Cw_pd m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1770 0 0 {name=l197 sig_type=std_logic lab=pd}
C {lab_pin.sym} 0 1830 0 0 {name=l198 sig_type=std_logic lab=vss}
T {dump gates: d is high for a bit that is on, or while pd holds the code, so the unit feeds no dump} 0 1920 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP3b0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1970 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2030 0 0 {name=l200 sig_type=std_logic lab=d0}
C {lab_pin.sym} -20 2000 0 0 {name=l201 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 2000 0 0 {name=l202 sig_type=std_logic lab=vdd}
T {NAND input, as MP2} -60 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MN3b0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1970 0 0 {name=l203 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 320 2030 0 0 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2000 0 0 {name=l205 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 2000 0 0 {name=l206 sig_type=std_logic lab=vss}
T {series NAND input, as MN2} 240 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MP3b1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1970 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2030 0 0 {name=l208 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 2000 0 0 {name=l209 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 2000 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MN3b1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1970 0 0 {name=l211 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 920 2030 0 0 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2000 0 0 {name=l213 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 920 2000 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MP3b2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1970 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2030 0 0 {name=l216 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1180 2000 0 0 {name=l217 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 2000 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MN3b2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1970 0 0 {name=l219 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1520 2030 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2000 0 0 {name=l221 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 2000 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MP3b3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2170 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2230 0 0 {name=l224 sig_type=std_logic lab=d3}
C {lab_pin.sym} -20 2200 0 0 {name=l225 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 2200 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=MN3b3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2170 0 0 {name=l227 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 320 2230 0 0 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2200 0 0 {name=l229 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 2200 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=MP3b4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2170 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2230 0 0 {name=l232 sig_type=std_logic lab=d4}
C {lab_pin.sym} 580 2200 0 0 {name=l233 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 2200 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MN3b4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2170 0 0 {name=l235 sig_type=std_logic lab=dn4}
C {lab_pin.sym} 920 2230 0 0 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2200 0 0 {name=l237 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 920 2200 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=MP3b5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2170 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2230 0 0 {name=l240 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1180 2200 0 0 {name=l241 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 2200 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=MN3b5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2170 0 0 {name=l243 sig_type=std_logic lab=dn5}
C {lab_pin.sym} 1520 2230 0 0 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2200 0 0 {name=l245 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 2200 0 0 {name=l246 sig_type=std_logic lab=vss}
C {capa.sym} 0 2450 0 0 {name=Cw_pdb m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 2420 0 0 {name=l247 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 0 2480 0 0 {name=l248 sig_type=std_logic lab=vss}
