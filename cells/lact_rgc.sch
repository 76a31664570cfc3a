v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_rgc  regulated-cascode virtual ground} 0 -400 0 0 0.5 0.5 {}
T {x is held at vcm by the two-stage amplifier through the common-gate device M3, whose drain (out) sinks Ik - i_in from the split.} 0 -340 0 0 0.25 0.25 {}
T {The core wires amp to cg. They are separate ports so the stability bench can break the loop there.} 0 -310 0 0 0.25 0.25 {}
T {Cw_* are wiring estimates, Cwell_x the estimated junction of the p-well of M3.} 0 -280 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=pad}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vcm}
C {opin.sym} -300 -220 0 0 {name=p4 lab=out}
C {opin.sym} -300 -200 0 0 {name=p5 lab=amp}
C {ipin.sym} -300 -180 0 0 {name=p6 lab=cg}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=nbias}
C {ipin.sym} -300 -140 0 0 {name=p8 lab=pbias}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=433 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=pad}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {100.0 kOhm at tt, 27 C} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=4 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=sink_mid}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {sink Ik 1.6 uA, four in series at four times the area for flicker noise} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=4 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l8 sig_type=std_logic lab=sink_low}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {L=4 bin of the nbias diode} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M3 L=1 W=60 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l12 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=cg}
C {lab_pin.sym} 920 0 0 0 {name=l15 sig_type=std_logic lab=x}
T {common gate in its own p-well, wide for low Vgs} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l16 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {tail 0.5 uA, stack of two} 1140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M7 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {L=4 units like the pbias diode} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M8 L=4 W=50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=load}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {input at x, weak inversion for gm} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M9 L=4 W=50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 0 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 200 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {input at vcm, bodies at vdd} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M10 L=10 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 0 {name=l32 sig_type=std_logic lab=load}
C {lab_pin.sym} 620 230 0 0 {name=l33 sig_type=std_logic lab=load_mid}
C {lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=load}
C {lab_pin.sym} 620 200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {load diode, stack of two, small gates for a mirror pole near 2 MHz} 540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M11 L=10 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 0 {name=l36 sig_type=std_logic lab=load_mid}
C {lab_pin.sym} 920 230 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=load}
C {lab_pin.sym} 920 200 0 0 {name=l39 sig_type=std_logic lab=vss}
T {W/L of 0.075 for low load noise} 840 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M12 L=10 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 0 {name=l40 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1220 230 0 0 {name=l41 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=load}
C {lab_pin.sym} 1220 200 0 0 {name=l43 sig_type=std_logic lab=vss}
T {load copy} 1140 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M13 L=10 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 0 {name=l44 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=load}
C {lab_pin.sym} 1520 200 0 0 {name=l47 sig_type=std_logic lab=vss}
T {load copy} 1440 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M14 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l48 sig_type=std_logic lab=amp}
C {lab_pin.sym} 20 430 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=vss}
T {second stage, short for a light stage1 node} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M15 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 430 0 0 {name=l53 sig_type=std_logic lab=amp}
C {lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 400 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {second-stage load 1 uA, one pbias unit, for the amp pole} 240 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=R2 W=1.41 L=650 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 370 0 0 {name=l60 sig_type=std_logic lab=comp}
C {lab_pin.sym} 900 430 0 0 {name=l61 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 880 400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {nulling resistor, 150 kOhm, zero above the loop's unity} 840 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C1 model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l63 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1200 430 0 0 {name=l64 sig_type=std_logic lab=amp}
T {Miller capacitor, 0.5 pF, unity near 1 MHz} 1140 445 0 0 0.15 0.15 {}
C {capa.sym} 1500 400 0 0 {name=Cwell_x m=1 value=200f footprint=1206 device="well estimate"}
C {lab_pin.sym} 1500 370 0 0 {name=l65 sig_type=std_logic lab=x}
C {lab_pin.sym} 1500 430 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 0 600 0 0 {name=Cw_x m=1 value=100f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 570 0 0 {name=l67 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 630 0 0 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 300 600 0 0 {name=Cw_amp m=1 value=50f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 570 0 0 {name=l69 sig_type=std_logic lab=amp}
C {lab_pin.sym} 300 630 0 0 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 600 600 0 0 {name=Cw_tail m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 570 0 0 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 630 0 0 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 900 600 0 0 {name=Cw_load m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 570 0 0 {name=l73 sig_type=std_logic lab=load}
C {lab_pin.sym} 900 630 0 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 1200 600 0 0 {name=Cw_stage1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 570 0 0 {name=l75 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1200 630 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 1500 600 0 0 {name=Cw_comp m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 570 0 0 {name=l77 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1500 630 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 0 800 0 0 {name=Cw_out m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 770 0 0 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 830 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=M1B L=4 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -630 0 0 {name=l101 sig_type=std_logic lab=sink_mid}
C {lab_pin.sym} 320 -570 0 0 {name=l102 sig_type=std_logic lab=sink_lower}
C {lab_pin.sym} 280 -600 0 0 {name=l103 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 -600 0 0 {name=l104 sig_type=std_logic lab=vss}
T {sink, second in series} 240 -555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M2B L=4 W=25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -630 0 0 {name=l105 sig_type=std_logic lab=sink_lower}
C {lab_pin.sym} 620 -570 0 0 {name=l106 sig_type=std_logic lab=sink_low}
C {lab_pin.sym} 580 -600 0 0 {name=l107 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 -600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {sink, third in series} 540 -555 0 0 0.15 0.15 {}
