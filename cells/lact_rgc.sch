v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_rgc  regulated-cascode virtual ground and input mirror} 0 -420 0 0 0.5 0.5 {}
T {x is held at vcm by the two-stage amplifier through the common-gate device M3, which passes Ik - i_in into the M4/M5 mirror.} 0 -360 0 0 0.25 0.25 {}
T {The core wires amp to cg. They are separate ports so the stability bench can break the loop there.} 0 -330 0 0 0.25 0.25 {}
T {Cw_* are wiring estimates. Cw_x also holds the p-well junction of M3, which the device model leaves out.} 0 -300 0 0 0.25 0.25 {}
C {iopin.sym} -300 -260 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p2 lab=pad}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=vcm}
C {opin.sym} -300 -180 0 0 {name=p4 lab=out}
C {opin.sym} -300 -160 0 0 {name=p5 lab=amp}
C {ipin.sym} -300 -140 0 0 {name=p6 lab=cg}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=nbias}
C {ipin.sym} -300 -100 0 0 {name=p8 lab=pbias}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=433 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {100.0 kOhm at tt, 27 C} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=4 W=12.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=sink_mid}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {sink Ik 1.6 uA, stack of two} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 L=4 W=12.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 0 {name=l8 sig_type=std_logic lab=sink_mid}
C {lab_pin.sym} 280 200 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {L=4 bin of the nbias diode, 100 um2 in all} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=1 W=60 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l12 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=cg}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=x}
T {common gate in its own p-well, wide for low Vgs} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=9 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 30 0 0 {name=l16 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 880 0 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 -30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {mirror diode, lvt for headroom at ss_cold} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 L=9 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {1:1 copy into integrator 1} 1140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M6 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 370 0 0 {name=l26 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 20 400 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {tail 0.5 uA, stack of two} -60 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M7 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 0 {name=l28 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} -20 600 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 570 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {L=4 units like the pbias diode} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M8 L=4 W=50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 430 0 0 {name=l32 sig_type=std_logic lab=load}
C {lab_pin.sym} 280 400 0 0 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 370 0 0 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 400 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {input at x, weak inversion for gm} 240 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M9 L=4 W=50 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 430 0 0 {name=l36 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 580 400 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 370 0 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 400 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {input at vcm, bodies at vdd} 540 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M10 L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 0 {name=l40 sig_type=std_logic lab=load}
C {lab_pin.sym} 880 400 0 0 {name=l41 sig_type=std_logic lab=load}
C {lab_pin.sym} 920 430 0 0 {name=l42 sig_type=std_logic lab=load_mid}
C {lab_pin.sym} 920 400 0 0 {name=l43 sig_type=std_logic lab=vss}
T {load diode, stack of two} 840 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M11 L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 0 {name=l44 sig_type=std_logic lab=load_mid}
C {lab_pin.sym} 880 600 0 0 {name=l45 sig_type=std_logic lab=load}
C {lab_pin.sym} 920 630 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l47 sig_type=std_logic lab=vss}
T {long and narrow, low gm keeps load noise down} 840 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M12 L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 0 {name=l48 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1180 400 0 0 {name=l49 sig_type=std_logic lab=load}
C {lab_pin.sym} 1220 430 0 0 {name=l50 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 1220 400 0 0 {name=l51 sig_type=std_logic lab=vss}
T {load copy} 1140 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M13 L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 0 {name=l52 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 1180 600 0 0 {name=l53 sig_type=std_logic lab=load}
C {lab_pin.sym} 1220 630 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l55 sig_type=std_logic lab=vss}
T {load copy} 1140 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M14 L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 0 {name=l56 sig_type=std_logic lab=amp}
C {lab_pin.sym} -20 800 0 0 {name=l57 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 830 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l59 sig_type=std_logic lab=vss}
T {second stage, wide for gm at the output pole} -60 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M15 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 830 0 0 {name=l60 sig_type=std_logic lab=amp}
C {lab_pin.sym} 280 800 0 0 {name=l61 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 770 0 0 {name=l62 sig_type=std_logic lab=second_mid}
C {lab_pin.sym} 320 800 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {second stage load 0.5 uA} 240 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M16 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1030 0 0 {name=l64 sig_type=std_logic lab=second_mid}
C {lab_pin.sym} 280 1000 0 0 {name=l65 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 970 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {stack of two} 240 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R2 W=1.41 L=433 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l68 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 600 830 0 0 {name=l69 sig_type=std_logic lab=comp}
C {lab_pin.sym} 580 800 0 0 {name=l70 sig_type=std_logic lab=vss}
T {100 kOhm, moves the Miller zero into the left half plane} 540 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l71 sig_type=std_logic lab=comp}
C {lab_pin.sym} 900 830 0 0 {name=l72 sig_type=std_logic lab=amp}
T {2 pF Miller capacitor, bottom plate at amp} 840 845 0 0 0.15 0.15 {}
C {capa.sym} 0 1250 0 0 {name=Cw_x m=1 value=100f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1220 0 0 {name=l73 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1280 0 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 150 1250 0 0 {name=Cw_mirror m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 150 1220 0 0 {name=l75 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 150 1280 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 300 1250 0 0 {name=Cw_amp m=1 value=50f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 1220 0 0 {name=l77 sig_type=std_logic lab=amp}
C {lab_pin.sym} 300 1280 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 450 1250 0 0 {name=Cw_tail m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 450 1220 0 0 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 450 1280 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 600 1250 0 0 {name=Cw_load m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1220 0 0 {name=l81 sig_type=std_logic lab=load}
C {lab_pin.sym} 600 1280 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 750 1250 0 0 {name=Cw_stage1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 750 1220 0 0 {name=l83 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 750 1280 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 900 1250 0 0 {name=Cw_comp m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 1220 0 0 {name=l85 sig_type=std_logic lab=comp}
C {lab_pin.sym} 900 1280 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M17 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l901 lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=l902 lab=nbias}
C {lab_pin.sym} 1520 30 0 0 {name=l903 lab=ks1}
C {lab_pin.sym} 1520 0 0 0 {name=l904 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M18 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 0 {name=l905 lab=ks1}
C {lab_pin.sym} 1480 200 0 0 {name=l906 lab=nbias}
C {lab_pin.sym} 1520 230 0 0 {name=l907 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l908 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M19 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l909 lab=out}
C {lab_pin.sym} 1780 0 0 0 {name=l910 lab=nbias}
C {lab_pin.sym} 1820 30 0 0 {name=l911 lab=ks2}
C {lab_pin.sym} 1820 0 0 0 {name=l912 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M20 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 0 {name=l913 lab=ks2}
C {lab_pin.sym} 1780 200 0 0 {name=l914 lab=nbias}
C {lab_pin.sym} 1820 230 0 0 {name=l915 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l916 lab=vss}
T {1 uA taken from out: two branches of two W=4 L=4 in series, the nbias diode's own size.} 1400 -120 0 0 0.2 0.2 {}
T {Only the difference of the two sides is filtered, so this lowers the integrator's input bias and its noise gain (Ik + IA - Isub)/IA.} 1400 -95 0 0 0.2 0.2 {}
