* ----------------------------------------------------------------------------
* reference.sp   vref wake, level and power-down pull
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* pd falls at 1 us from a power-down operating point and rises again at
* 30 us, each with a 10 ns edge
Vdd   vdd  0  {vdd}
Vpd   pd   0  PWL(0 {vdd} 1u {vdd} 1.01u 0 30u 0 30.01u {vdd})

* ---------------------------------------------------------------- bias pair
Inb   vdd    nbias  1u
Xnb   nbias  nbias  0    0    sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipb   pbias  0      1u
Xpb   pbias  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- reference
Xref  vdd 0 nbias pbias pd vref  lact_reference

* ---------------------------------------------------------------- load
* The preamplifier's input device, with its channel held inverted so that
* its whole gate capacitance loads vref, more than it does in operation.
Xload vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* ---------------------------------------------------------------- analyses
.control
save vref
tran 5n 32u

* settled level, 29 us after the wake
meas tran vref_settled find v(vref) at=29.9u
let vref_mv = vref_settled * 1000
print vref_mv

* last time vref leaves the 0.1% band about that level, before power-down
let band_err = abs(v(vref) / vref_settled - 1) * (time lt 29.9u)
meas tran t_band when band_err=1m cross=last
let vref_wake_us = (t_band - 1e-6) * 1e6
print vref_wake_us

* time from the pd edge until vref is within 1 mV of vss
meas tran t_low when v(vref)=1m fall=1 td=30u
let vref_pd_us = (t_low - 30e-6) * 1e6
print vref_pd_us
.endc

.end
