v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_dac_bias  fixed lines, boost and power-down of the current DAC} 0 -520 0 0 0.5 0.5 {}
T {MNR1 and MNR2 sink from nbias into MPR and, while the code can change, MNRX into MPRX, a diode group of 8 x 64 main units in all, so a main unit carries IX0/64. MNC and MNCX set the cascode line vdc through MPC and MPCX. The sinks sit in a wider model bin than the nbias diode and carry about 12% more than their width ratio (7.5 and 4.4 uA at tt during the search), so IX0 is 0.93 uA, not the 0.84 uA of the ratio.} 0 -460 0 0 0.25 0.25 {}
T {Line diodes at eight times IX0 keep the replica current within 0.5% of its settled value from the first ramp after the boost. At the final code the search groups leave the lines: their joins open, their sinks stop and their gates go to vdd, so the lines keep their voltage at two thirds (vdp) and half (vdc) of the current. Every sink is the same device behind the same switch density, and every diode is unit fingers, so the line density does not move. The units of the bits that are off stop at the same moment and kick both lines, so ready waits eight cycles at the final code.} 0 -430 0 0 0.25 0.25 {}
T {During the bias wait a second diode of the same density joins each line with its own sink, so the line slews fast and keeps its voltage when boost ends.} 0 -400 0 0 0.25 0.25 {}
T {In power-down every line, sink node, the dump and every output is pulled to a rail. Cw_enb is a wiring estimate.} 0 -370 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=nbias}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=boost}
C {opin.sym} -400 -200 0 0 {name=p5 lab=vdp}
C {opin.sym} -400 -180 0 0 {name=p6 lab=vdc}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=dump}
C {iopin.sym} -400 -140 0 0 {name=p8 lab=out[11:0]}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=rep}
C {ipin.sym} -400 -100 0 0 {name=p10 lab=pd}

T {two thirds of 8 x 64 units, sets the unit density} -40 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR L=4 W=1024 nf=2048 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vdp}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
N 20 30 20 60 {lab=vdp}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vdp}

T {with MPCX, W/L 1 per 0.5 uA keeps the replica} 260 -100 0 0 0.15 0.15 {}
T {cascodes 50 mV from triode at ss_cold, code 63} 260 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC L=8 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=vdc}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=vdd}
N 320 30 320 60 {lab=vdc}
C {lab_pin.sym} 320 60 0 1 {name=l11 lab=vdc}

T {boost diode, 256 units, same density} 560 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPRB L=4 W=768 nf=1536 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=vdp}
C {lab_pin.sym} 620 0 0 1 {name=l17 lab=vdd}
N 620 30 620 60 {lab=vdp_boost}
C {lab_pin.sym} 620 60 0 1 {name=l18 lab=vdp_boost}
N 620 60 620 90 {lab=vdp_boost}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MNRS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 120 0 0 {name=l19 lab=boost}
C {lab_pin.sym} 620 120 0 1 {name=l20 lab=vss}
N 620 150 620 180 {lab=vdp_sink}
C {lab_pin.sym} 620 180 0 1 {name=l21 lab=vdp_sink}
N 620 180 620 210 {lab=vdp_sink}
T {opens the boost sink} 660 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MNRB L=4 W=13.44 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 240 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 620 240 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 270 0 1 {name=l24 lab=vss}
T {3.36 uA while boost is high} 560 290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 860 60 0 0 {name=MNRJ L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 30 0 1 {name=l25 lab=vdp}
C {lab_pin.sym} 840 60 0 0 {name=l26 lab=boost}
C {lab_pin.sym} 880 60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 880 90 0 1 {name=l28 lab=vdp_boost}
T {joins the boost diode to the line,} 820 110 0 0 0.15 0.15 {}
T {2 um keeps its drop under 1 mV} 820 130 0 0 0.15 0.15 {}

T {same density as MPC} 1120 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MPCB L=8 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l30 lab=vdc}
C {lab_pin.sym} 1180 0 0 1 {name=l31 lab=vdd}
N 1180 30 1180 60 {lab=vdc_boost}
C {lab_pin.sym} 1180 60 0 1 {name=l32 lab=vdc_boost}
N 1180 60 1180 90 {lab=vdc_boost}
C {sky130_fd_pr/nfet_01v8.sym} 1160 120 0 0 {name=MNCS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 120 0 0 {name=l33 lab=boost}
C {lab_pin.sym} 1180 120 0 1 {name=l34 lab=vss}
N 1180 150 1180 180 {lab=vdc_sink}
C {lab_pin.sym} 1180 180 0 1 {name=l35 lab=vdc_sink}
N 1180 180 1180 210 {lab=vdc_sink}
T {as MNRS} 1220 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 240 0 0 {name=MNCB L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 240 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 1180 240 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1180 270 0 1 {name=l38 lab=vss}
T {2 uA while boost is high} 1120 290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1420 60 0 0 {name=MNCJ L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 30 0 1 {name=l39 lab=vdc}
C {lab_pin.sym} 1400 60 0 0 {name=l40 lab=boost}
C {lab_pin.sym} 1440 60 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1440 90 0 1 {name=l42 lab=vdc_boost}
T {as MNRJ} 1380 110 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1680 120 0 0 {name=MND L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 90 0 1 {name=l43 lab=dump}
C {lab_pin.sym} 1660 120 0 0 {name=l44 lab=dump}
C {lab_pin.sym} 1700 120 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1700 150 0 1 {name=l46 lab=vss}
T {dump diode near the outputs' level} 1640 170 0 0 0.15 0.15 {}

T {replica half unit, two fingers in series} 1900 -100 0 0 0.15 0.15 {}
T {of five, over a fixed group of 31 units} 1900 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 0 0 0 {name=MH1 L=4 W=2.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l48 lab=vdp}
C {lab_pin.sym} 1960 0 0 1 {name=l49 lab=vdd}
N 1960 30 1960 60 {lab=half_s}
C {lab_pin.sym} 1960 60 0 1 {name=l50 lab=half_s}
N 1960 60 1960 90 {lab=half_s}
C {sky130_fd_pr/pfet_01v8.sym} 1940 120 0 0 {name=MH2 L=4 W=2.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 120 0 0 {name=l51 lab=vdp}
C {lab_pin.sym} 1960 120 0 1 {name=l52 lab=vdd}
N 1960 150 1960 180 {lab=half_c}
C {lab_pin.sym} 1960 180 0 1 {name=l53 lab=half_c}
N 1960 180 1960 210 {lab=half_c}
C {sky130_fd_pr/pfet_01v8.sym} 1940 240 0 0 {name=MHK L=1 W=2.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 240 0 0 {name=l54 lab=vdc}
C {lab_pin.sym} 1960 240 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1960 270 0 1 {name=l56 lab=rep}
T {cascode, same fingers} 1900 290 0 0 0.15 0.15 {}

T {en inverter} -40 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l58 lab=en}
C {lab_pin.sym} 20 480 0 1 {name=l59 lab=vdd}
N 20 510 20 540 {lab=enb}
C {lab_pin.sym} 20 540 0 1 {name=l60 lab=enb}
N 20 540 20 570 {lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 600 0 0 {name=l61 lab=en}
C {lab_pin.sym} 20 600 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=vss}
C {capa.sym} 160 570 0 0 {name=Cw_enb m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 160 540 0 1 {name=l64 lab=enb}
C {lab_pin.sym} 160 600 0 1 {name=l65 lab=vss}

T {pulls the 200 pF line within 10 mV of vdd in 0.8 us at ss_cold,} 360 400 0 0 0.15 0.15 {}
T {L = 0.5 keeps its leakage off the line} 360 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MPRO L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 450 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 380 480 0 0 {name=l67 lab=en}
C {lab_pin.sym} 420 480 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 420 510 0 1 {name=l69 lab=vdp}

T {as MPRO} 620 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 480 0 0 {name=MPCO L=0.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 450 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 640 480 0 0 {name=l71 lab=en}
C {lab_pin.sym} 680 480 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 680 510 0 1 {name=l73 lab=vdc}

T {shorts the boost diode} 880 400 0 0 0.15 0.15 {}
T {while boost is low} 880 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 480 0 0 {name=MPRP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 450 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 900 480 0 0 {name=l75 lab=boost}
C {lab_pin.sym} 940 480 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 940 510 0 1 {name=l77 lab=vdp_boost}

T {as MPRP} 1140 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 480 0 0 {name=MPCP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 450 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1160 480 0 0 {name=l79 lab=boost}
C {lab_pin.sym} 1200 480 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1200 510 0 1 {name=l81 lab=vdc_boost}

T {replica output to vdd, which vdc} 1400 400 0 0 0.15 0.15 {}
T {would otherwise kick above vdd} 1400 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 480 0 0 {name=MPREPO L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 450 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l83 lab=en}
C {lab_pin.sym} 1460 480 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1460 510 0 1 {name=l85 lab=rep}

C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MNRO L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 670 0 1 {name=l86 lab=vdp_sink}
C {lab_pin.sym} 380 700 0 0 {name=l87 lab=enb}
C {lab_pin.sym} 420 700 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 420 730 0 1 {name=l89 lab=vss}
T {sink nodes to vss} 360 750 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 660 700 0 0 {name=MNCO L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 670 0 1 {name=l90 lab=vdc_sink}
C {lab_pin.sym} 640 700 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 680 700 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 680 730 0 1 {name=l93 lab=vss}
T {as MNRO} 620 750 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 920 700 0 0 {name=MNDO L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 670 0 1 {name=l94 lab=dump}
C {lab_pin.sym} 900 700 0 0 {name=l95 lab=enb}
C {lab_pin.sym} 940 700 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 940 730 0 1 {name=l97 lab=vss}
T {dump to vss} 880 750 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1180 700 0 0 {name=MNO[11:0] L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 670 0 1 {name=l98 lab=out[11:0]}
C {lab_pin.sym} 1160 700 0 0 {name=l99 lab=enb}
C {lab_pin.sym} 1200 700 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1200 730 0 1 {name=l101 lab=vss}
T {main outputs to vss, L = 0.5 for low off leakage.} 1140 750 0 0 0.15 0.15 {}
T {The integrators' diodes would otherwise hold their gates for} 1140 770 0 0 0.15 0.15 {}
T {tens of us after a sleep, and their loops draw 1/t current} 1140 790 0 0 0.15 0.15 {}
T {through the capacitor discharge switches.} 1140 810 0 0 0.15 0.15 {}

T {kept sinks, 16/3 x IX0, 12% more from their model bin} -40 920 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNRE L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l201 lab=vdp}
C {lab_pin.sym} -20 1000 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 20 1030 0 1 {name=l204 lab=vdp_kept}

C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MNR1 L=4 W=8.96 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 970 0 1 {name=l205 lab=vdp_kept}
C {lab_pin.sym} 240 1000 0 0 {name=l206 lab=nbias}
C {lab_pin.sym} 280 1000 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 280 1030 0 1 {name=l208 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MNR2 L=4 W=8.96 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 970 0 1 {name=l209 lab=vdp_kept}
C {lab_pin.sym} 500 1000 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 540 1000 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 540 1030 0 1 {name=l212 lab=vss}

T {MNRE matches the drop of MNRXS at the same density} -40 1060 0 0 0.15 0.15 {}

T {search diode, a third of 8 x 64 units} 780 920 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 820 1000 0 0 {name=MPRX L=4 W=512 nf=1024 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 970 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 800 1000 0 0 {name=l214 lab=vdp_search}
C {lab_pin.sym} 840 1000 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 840 1030 0 1 {name=l216 lab=vdp_search}

T {joins the search diode to vdp while active} 1080 920 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1120 1000 0 0 {name=MNRXJ L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 970 0 1 {name=l217 lab=vdp}
C {lab_pin.sym} 1100 1000 0 0 {name=l218 lab=active}
C {lab_pin.sym} 1140 1000 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1140 1030 0 1 {name=l220 lab=vdp_search}

C {sky130_fd_pr/pfet_01v8.sym} 1380 1000 0 0 {name=MPRXJ L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 970 0 1 {name=l221 lab=vdp_search}
C {lab_pin.sym} 1360 1000 0 0 {name=l222 lab=activeb}
C {lab_pin.sym} 1400 1000 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1400 1030 0 1 {name=l224 lab=vdp}

T {a full gate, because vdp reaches 1.2 V at ff_hot} 1080 1060 0 0 0.15 0.15 {}

T {search sink, as MNR1} 1640 920 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1680 1000 0 0 {name=MNRXS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 970 0 1 {name=l225 lab=vdp_search}
C {lab_pin.sym} 1660 1000 0 0 {name=l226 lab=active}
C {lab_pin.sym} 1700 1000 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1700 1030 0 1 {name=l228 lab=vdp_search_sink}

C {sky130_fd_pr/nfet_01v8.sym} 1940 1000 0 0 {name=MNRX L=4 W=8.96 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 970 0 1 {name=l229 lab=vdp_search_sink}
C {lab_pin.sym} 1920 1000 0 0 {name=l230 lab=nbias}
C {lab_pin.sym} 1960 1000 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1960 1030 0 1 {name=l232 lab=vss}

T {search diode to vdd when idle} 2200 920 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 2240 1000 0 0 {name=MPRXP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 970 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2220 1000 0 0 {name=l234 lab=active}
C {lab_pin.sym} 2260 1000 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 2260 1030 0 1 {name=l236 lab=vdp_search}

T {sink node to vss when idle} 2500 920 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 2540 1000 0 0 {name=MNRXO L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2560 970 0 1 {name=l237 lab=vdp_search_sink}
C {lab_pin.sym} 2520 1000 0 0 {name=l238 lab=activeb}
C {lab_pin.sym} 2560 1000 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2560 1030 0 1 {name=l240 lab=vss}

T {kept cascode-line sink, 2 uA by width ratio} -40 1220 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNCE L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 1 {name=l241 lab=vdc}
C {lab_pin.sym} -20 1300 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 20 1330 0 1 {name=l244 lab=vdc_kept}

C {sky130_fd_pr/nfet_01v8.sym} 260 1300 0 0 {name=MNC L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1270 0 1 {name=l245 lab=vdc_kept}
C {lab_pin.sym} 240 1300 0 0 {name=l246 lab=nbias}
C {lab_pin.sym} 280 1300 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 280 1330 0 1 {name=l248 lab=vss}

T {search cascode-line diode, as MPC} 780 1220 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 820 1300 0 0 {name=MPCX L=8 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 1270 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 800 1300 0 0 {name=l250 lab=vdc_search}
C {lab_pin.sym} 840 1300 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 840 1330 0 1 {name=l252 lab=vdc_search}

T {vdc stays below 0.7 V, so one device joins it} 1080 1220 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1120 1300 0 0 {name=MNCXJ L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 1270 0 1 {name=l253 lab=vdc}
C {lab_pin.sym} 1100 1300 0 0 {name=l254 lab=active}
C {lab_pin.sym} 1140 1300 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1140 1330 0 1 {name=l256 lab=vdc_search}

T {search sink, as MNC} 1640 1220 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1680 1300 0 0 {name=MNCXS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1270 0 1 {name=l257 lab=vdc_search}
C {lab_pin.sym} 1660 1300 0 0 {name=l258 lab=active}
C {lab_pin.sym} 1700 1300 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1700 1330 0 1 {name=l260 lab=vdc_search_sink}

C {sky130_fd_pr/nfet_01v8.sym} 1940 1300 0 0 {name=MNCX L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 1270 0 1 {name=l261 lab=vdc_search_sink}
C {lab_pin.sym} 1920 1300 0 0 {name=l262 lab=nbias}
C {lab_pin.sym} 1960 1300 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1960 1330 0 1 {name=l264 lab=vss}

T {as MPRXP} 2200 1220 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 2240 1300 0 0 {name=MPCXP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 1270 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 2220 1300 0 0 {name=l266 lab=active}
C {lab_pin.sym} 2260 1300 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 2260 1330 0 1 {name=l268 lab=vdc_search}

T {as MNRXO} 2500 1220 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 2540 1300 0 0 {name=MNCXO L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2560 1270 0 1 {name=l269 lab=vdc_search_sink}
C {lab_pin.sym} 2520 1300 0 0 {name=l270 lab=activeb}
C {lab_pin.sym} 2560 1300 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2560 1330 0 1 {name=l272 lab=vss}

T {armed rises about 6 us after en, so the search groups stay active through the synchroniser cycles,} -40 1530 0 0 0.15 0.15 {}

T {where pd is still high, and leave when pd rises at the final code. A static operating point with en} -40 1550 0 0 0.15 0.15 {}

T {and pd high finds armed high and the groups off, as after ready.} -40 1570 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1650 0 0 {name=MPDP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1620 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} -20 1650 0 0 {name=l274 lab=en}
C {lab_pin.sym} 20 1650 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 20 1680 0 1 {name=l276 lab=slow}

T {precharge while en is low} -40 1710 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 260 1650 0 0 {name=MNDS L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1620 0 1 {name=l277 lab=slow}
C {lab_pin.sym} 240 1650 0 0 {name=l278 lab=nbias}
C {lab_pin.sym} 280 1650 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 280 1680 0 1 {name=l280 lab=vss}

T {about 0.1 uA from nbias} 220 1710 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 520 1650 0 0 {name=MNDC L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1620 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 500 1650 0 0 {name=l282 lab=slow}
C {lab_pin.sym} 540 1650 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 540 1680 0 1 {name=l284 lab=vss}

T {about 0.85 pF of gate} 480 1710 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 780 1650 0 0 {name=MPDI L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1620 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 760 1650 0 0 {name=l286 lab=slow}
C {lab_pin.sym} 800 1650 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 800 1680 0 1 {name=l288 lab=armed}

C {sky130_fd_pr/nfet_01v8.sym} 780 1770 0 0 {name=MNDI L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1740 0 1 {name=l289 lab=armed}
C {lab_pin.sym} 760 1770 0 0 {name=l290 lab=slow}
C {lab_pin.sym} 800 1770 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 800 1800 0 1 {name=l292 lab=vss}

T {L = 1 limits the current while slow passes mid-rail} 740 1830 0 0 0.15 0.15 {}

T {active = NOT(enb OR armed AND pd)} 1260 1570 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 1650 0 0 {name=MPN1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1620 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 1280 1650 0 0 {name=l294 lab=armed}
C {lab_pin.sym} 1320 1650 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 1320 1680 0 1 {name=l296 lab=active_p}

C {sky130_fd_pr/pfet_01v8.sym} 1560 1650 0 0 {name=MPN2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1620 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1540 1650 0 0 {name=l298 lab=pd}
C {lab_pin.sym} 1580 1650 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1580 1680 0 1 {name=l300 lab=active_p}

C {sky130_fd_pr/pfet_01v8.sym} 1300 1770 0 0 {name=MPN3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1740 0 1 {name=l301 lab=active_p}
C {lab_pin.sym} 1280 1770 0 0 {name=l302 lab=enb}
C {lab_pin.sym} 1320 1770 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1320 1800 0 1 {name=l304 lab=active}

C {sky130_fd_pr/nfet_01v8.sym} 1300 1890 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1860 0 1 {name=l305 lab=active}
C {lab_pin.sym} 1280 1890 0 0 {name=l306 lab=armed}
C {lab_pin.sym} 1320 1890 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1320 1920 0 1 {name=l308 lab=active_n}

C {sky130_fd_pr/nfet_01v8.sym} 1560 1890 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1860 0 1 {name=l309 lab=active_n}
C {lab_pin.sym} 1540 1890 0 0 {name=l310 lab=pd}
C {lab_pin.sym} 1580 1890 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1580 1920 0 1 {name=l312 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1820 1890 0 0 {name=MNN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 1860 0 1 {name=l313 lab=active}
C {lab_pin.sym} 1800 1890 0 0 {name=l314 lab=enb}
C {lab_pin.sym} 1840 1890 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1840 1920 0 1 {name=l316 lab=vss}

T {active inverter} 2040 1570 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 2080 1650 0 0 {name=MPAI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1620 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 2060 1650 0 0 {name=l318 lab=active}
C {lab_pin.sym} 2100 1650 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 2100 1680 0 1 {name=l320 lab=activeb}

C {sky130_fd_pr/nfet_01v8.sym} 2080 1770 0 0 {name=MNAI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1740 0 1 {name=l321 lab=activeb}
C {lab_pin.sym} 2060 1770 0 0 {name=l322 lab=active}
C {lab_pin.sym} 2100 1770 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 2100 1800 0 1 {name=l324 lab=vss}

C {capa.sym} 2340 1690 0 0 {name=Cw_active m=1 value=10f footprint=1206 device="wire estimate"}

C {lab_pin.sym} 2340 1660 0 1 {name=l325 lab=active}

C {lab_pin.sym} 2340 1720 0 1 {name=l326 lab=vss}

C {capa.sym} 2500 1690 0 0 {name=Cw_activeb m=1 value=10f footprint=1206 device="wire estimate"}

C {lab_pin.sym} 2500 1660 0 1 {name=l327 lab=activeb}

C {lab_pin.sym} 2500 1720 0 1 {name=l328 lab=vss}
