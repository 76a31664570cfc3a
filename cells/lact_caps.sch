v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lact_caps  MIM array, 38 units} 0 -260 0 0 0.4 0.4 {}
T {unit 24.85 x 24.85 um gives 1.25 pF at 2 fF/um2. Eight units make each 10 pF integrator capacitor.} 0 -220 0 0 0.25 0.25 {}
T {Six units make the 7.5 pF replica: with the copy ratio of 1/2 the ramp meets vref at the target cutoff.} 0 -195 0 0 0.25 0.25 {}
C {iopin.sym} -200 -150 0 0 {name=p0 lab=c1p}
C {iopin.sym} -200 -130 0 0 {name=p1 lab=c1n}
C {iopin.sym} -200 -110 0 0 {name=p2 lab=c2p}
C {iopin.sym} -200 -90 0 0 {name=p3 lab=c2n}
C {iopin.sym} -200 -70 0 0 {name=p4 lab=crep}
C {iopin.sym} -200 -50 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1a lab=c1p}
C {lab_pin.sym} 0 30 0 0 {name=l1b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l2a lab=c1p}
C {lab_pin.sym} 100 30 0 0 {name=l2b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C3 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3a lab=c1p}
C {lab_pin.sym} 200 30 0 0 {name=l3b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C4 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l4a lab=c1p}
C {lab_pin.sym} 300 30 0 0 {name=l4b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C5 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5a lab=c1p}
C {lab_pin.sym} 400 30 0 0 {name=l5b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C6 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l6a lab=c1p}
C {lab_pin.sym} 500 30 0 0 {name=l6b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C7 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7a lab=c1p}
C {lab_pin.sym} 600 30 0 0 {name=l7b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C8 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l8a lab=c1p}
C {lab_pin.sym} 700 30 0 0 {name=l8b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C9 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l9a lab=c1n}
C {lab_pin.sym} 0 180 0 0 {name=l9b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 150 0 0 {name=C10 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l10a lab=c1n}
C {lab_pin.sym} 100 180 0 0 {name=l10b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=C11 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 120 0 0 {name=l11a lab=c1n}
C {lab_pin.sym} 200 180 0 0 {name=l11b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=C12 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l12a lab=c1n}
C {lab_pin.sym} 300 180 0 0 {name=l12b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=C13 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l13a lab=c1n}
C {lab_pin.sym} 400 180 0 0 {name=l13b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 150 0 0 {name=C14 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l14a lab=c1n}
C {lab_pin.sym} 500 180 0 0 {name=l14b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=C15 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l15a lab=c1n}
C {lab_pin.sym} 600 180 0 0 {name=l15b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 150 0 0 {name=C16 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l16a lab=c1n}
C {lab_pin.sym} 700 180 0 0 {name=l16b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C17 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l17a lab=c2p}
C {lab_pin.sym} 0 330 0 0 {name=l17b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=C18 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l18a lab=c2p}
C {lab_pin.sym} 100 330 0 0 {name=l18b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C19 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l19a lab=c2p}
C {lab_pin.sym} 200 330 0 0 {name=l19b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C20 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l20a lab=c2p}
C {lab_pin.sym} 300 330 0 0 {name=l20b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C21 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l21a lab=c2p}
C {lab_pin.sym} 400 330 0 0 {name=l21b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C22 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l22a lab=c2p}
C {lab_pin.sym} 500 330 0 0 {name=l22b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C23 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l23a lab=c2p}
C {lab_pin.sym} 600 330 0 0 {name=l23b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C24 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l24a lab=c2p}
C {lab_pin.sym} 700 330 0 0 {name=l24b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=C25 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l25a lab=c2n}
C {lab_pin.sym} 0 480 0 0 {name=l25b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 450 0 0 {name=C26 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 420 0 0 {name=l26a lab=c2n}
C {lab_pin.sym} 100 480 0 0 {name=l26b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 450 0 0 {name=C27 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 420 0 0 {name=l27a lab=c2n}
C {lab_pin.sym} 200 480 0 0 {name=l27b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 450 0 0 {name=C28 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 420 0 0 {name=l28a lab=c2n}
C {lab_pin.sym} 300 480 0 0 {name=l28b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 450 0 0 {name=C29 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 420 0 0 {name=l29a lab=c2n}
C {lab_pin.sym} 400 480 0 0 {name=l29b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 450 0 0 {name=C30 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 420 0 0 {name=l30a lab=c2n}
C {lab_pin.sym} 500 480 0 0 {name=l30b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=C31 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 420 0 0 {name=l31a lab=c2n}
C {lab_pin.sym} 600 480 0 0 {name=l31b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 450 0 0 {name=C32 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 420 0 0 {name=l32a lab=c2n}
C {lab_pin.sym} 700 480 0 0 {name=l32b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C33 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l33a lab=crep}
C {lab_pin.sym} 0 630 0 0 {name=l33b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C34 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l34a lab=crep}
C {lab_pin.sym} 100 630 0 0 {name=l34b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C35 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l35a lab=crep}
C {lab_pin.sym} 200 630 0 0 {name=l35b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C36 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l36a lab=crep}
C {lab_pin.sym} 300 630 0 0 {name=l36b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C37 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l37a lab=crep}
C {lab_pin.sym} 400 630 0 0 {name=l37b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C38 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l38a lab=crep}
C {lab_pin.sym} 500 630 0 0 {name=l38b lab=vss}
