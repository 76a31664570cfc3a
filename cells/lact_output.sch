v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_output  differential current into the output resistors} 0 -400 0 0 0.5 0.5 {}
T {Each side sinks the other side's Io/2 copy through a 1:1 mirror, so the output resistor carries the difference. Cw_* are wiring estimates.} 0 -340 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=sinkp}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=sinkn}
C {opin.sym} -300 -220 0 0 {name=p4 lab=outp}
C {opin.sym} -300 -200 0 0 {name=p5 lab=outn}
C {ipin.sym} -300 -180 0 0 {name=p6 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDp L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {mirror diode, sized for its idle pole} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSp L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1:1 copy} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=ROp W=1.41 L=433 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {output resistor, the input resistor's geometry} 540 45 0 0 0.15 0.15 {}
C {capa.sym} 900 0 0 0 {name=Cw_sinkp m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 -30 0 0 {name=l12 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 900 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {capa.sym} 1200 0 0 0 {name=Cw_outp m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 -30 0 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MDn L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l16 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1520 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l18 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1520 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {mirror diode, sized for its idle pole} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSn L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l20 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 20 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {1:1 copy} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=ROn W=1.41 L=433 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 230 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {output resistor, the input resistor's geometry} 240 245 0 0 0.15 0.15 {}
C {capa.sym} 600 200 0 0 {name=Cw_sinkn m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 170 0 0 {name=l27 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 600 230 0 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 900 200 0 0 {name=Cw_outn m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 170 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 230 0 0 {name=l30 sig_type=std_logic lab=vss}
