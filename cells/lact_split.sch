v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_split  class-AB split of the two input-stage currents} 0 -400 0 0 0.5 0.5 {}
T {The p side's common-gate current is mirrored into sn, where the n side's common-gate device sinks its own, so the difference of the two is injected at sn.} 0 -340 0 0 0.25 0.25 {}
T {MD carries Ip and the follower MF carries In. Vsg(Ip) + Vsg(In) = 2 Vsg(Iq) from the MH stack, so Ip In = Iq^2 and Ip - In is the injected difference.} 0 -310 0 0 0.25 0.25 {}
T {Every split device is the same pfet_01v8_lvt, MF, MDK and MH2 each with its n-well at its source. Cw_* are wiring estimates, Cwell_* the estimated junctions of the n-wells tied to sources.} 0 -280 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=rp}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=sn}
C {opin.sym} -300 -220 0 0 {name=p4 lab=outp}
C {opin.sym} -300 -200 0 0 {name=p5 lab=outn}
C {ipin.sym} -300 -180 0 0 {name=p6 lab=ix}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MRD L=6 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=rp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {p-side mirror diode at Ik, lvt, W/L 4 so the copy keeps 50 mV at ff_hot} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MRC L=6 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=rp}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {1:1 copy into sn} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MD L=1.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=sn}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {split diode, carries Ip, 2.25 times the area for matching} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MDC L=1.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=sn}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {Ip copy to integrator 1} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MDK L=1.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1220 30 0 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=cascode}
T {cascode from vh: MDC drain near sn at idle, so the copy matches MD} 1140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MF L=1.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=sn}
T {split follower, carries In} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MH1 L=1.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=h}
C {lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=h}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {level at Iq, matches MD, W/L 16 leaves the Iq sink its headroom} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MH2 L=1.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 0 {name=l29 sig_type=std_logic lab=h}
C {lab_pin.sym} 320 230 0 0 {name=l30 sig_type=std_logic lab=vh}
C {lab_pin.sym} 280 200 0 0 {name=l31 sig_type=std_logic lab=vh}
C {lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=h}
T {level at Iq, matches MF} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MQ1 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 0 {name=l33 sig_type=std_logic lab=vh}
C {lab_pin.sym} 620 230 0 0 {name=l34 sig_type=std_logic lab=q1}
C {lab_pin.sym} 580 200 0 0 {name=l35 sig_type=std_logic lab=ix}
C {lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {Iq = IX, copy of the first integrator's IX sink} 540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RQ W=0.35 L=193 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 230 0 0 {name=l38 sig_type=std_logic lab=q1}
C {lab_pin.sym} 880 200 0 0 {name=l39 sig_type=std_logic lab=vss}
T {degeneration as RDSXD} 840 245 0 0 0.15 0.15 {}
C {capa.sym} 1500 200 0 0 {name=Cw_sn m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 170 0 0 {name=l45 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1500 230 0 0 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 0 400 0 0 {name=Cw_rp m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 370 0 0 {name=l47 sig_type=std_logic lab=rp}
C {lab_pin.sym} 0 430 0 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 300 400 0 0 {name=Cw_vh m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 370 0 0 {name=l49 sig_type=std_logic lab=vh}
C {lab_pin.sym} 300 430 0 0 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 600 400 0 0 {name=Cw_h m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 370 0 0 {name=l51 sig_type=std_logic lab=h}
C {lab_pin.sym} 600 430 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 900 400 0 0 {name=Cw_outp m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 370 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 430 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 1200 400 0 0 {name=Cw_outn m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 370 0 0 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 430 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 0 600 0 0 {name=Cwell_cascode m=1 value=45f footprint=1206 device="well estimate"}
C {lab_pin.sym} 0 570 0 0 {name=l200 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 0 630 0 0 {name=l201 sig_type=std_logic lab=vss}
C {capa.sym} 300 600 0 0 {name=Cwell_sn m=1 value=45f footprint=1206 device="well estimate"}
C {lab_pin.sym} 300 570 0 0 {name=l202 sig_type=std_logic lab=sn}
C {lab_pin.sym} 300 630 0 0 {name=l203 sig_type=std_logic lab=vss}
C {capa.sym} 600 600 0 0 {name=Cwell_h m=1 value=45f footprint=1206 device="well estimate"}
C {lab_pin.sym} 600 570 0 0 {name=l204 sig_type=std_logic lab=h}
C {lab_pin.sym} 600 630 0 0 {name=l205 sig_type=std_logic lab=vss}
T {n-well junctions, estimate until drawn} -60 660 0 0 0.15 0.15 {}
