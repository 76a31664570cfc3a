v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_replica  replica ramp steering and reset} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=iin}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=ramp}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=run}
C {ipin.sym} -400 -80 0 0 {name=p6 lab=runb}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=pd}
T {While pd is low, iin always has a path, to ramp while run is high and to vss otherwise.} 0 -200 0 0 0.22 0.22 {}
T {Both switches have their gate at a rail when on, so steer stays one Vsg above vss either way.} 0 -175 0 0 0.22 0.22 {}
T {Steering pfet_01v8 W=1 L=0.5 with bulk on steer keeps gate charge on the ramp small and iin below vdd - 0.4 V.} 0 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=ramp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=runb}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=steer}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=steer}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 30 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=run}
C {lab_pin.sym} 180 -30 2 0 {name=l7 lab=steer}
C {lab_pin.sym} 180 0 2 0 {name=l8 lab=steer}
T {Reset nfet_01v8 W=0.5 L=0.5 is about 10 kOhm on and leaks little off.} 320 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M3 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -30 2 0 {name=l9 lab=ramp}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 340 30 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 2 0 {name=l12 lab=vss}
T {pd opens M4 from the final code on, so the replica copy stops and draws nothing once the code is held.} 480 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -30 0 0 {name=l17 sig_type=std_logic lab=iin}
C {lab_pin.sym} 500 30 0 0 {name=l18 sig_type=std_logic lab=steer}
C {lab_pin.sym} 460 0 0 0 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 500 0 0 0 {name=l20 sig_type=std_logic lab=iin}
T {pfet_01v8 W=1 L=0.15 drops a few mV at the copy current.} 480 80 0 0 0.22 0.22 {}
T {The steering pfets sit in n-wells of their own on steer and iin. Cwell_* estimate those wells' junctions to the substrate until the cell is drawn.} 0 140 0 0 0.22 0.22 {}
C {capa.sym} 640 0 0 0 {name=Cwell_steer m=1 value=10f footprint=1206 device="n-well estimate"}
C {lab_pin.sym} 640 -30 0 0 {name=l21 lab=steer}
C {lab_pin.sym} 640 30 0 0 {name=l22 lab=vss}
C {capa.sym} 760 0 0 0 {name=Cwell_iin m=1 value=5f footprint=1206 device="n-well estimate"}
C {lab_pin.sym} 760 -30 0 0 {name=l23 lab=iin}
C {lab_pin.sym} 760 30 0 0 {name=l24 lab=vss}
