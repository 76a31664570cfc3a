* ----------------------------------------------------------------------------
* reference.sp   vref of the reference and its power-down pull
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* pd rises with a 10 ns edge at 2 us
Vdd   vdd  0  {vdd}
Vpd   pd   0  PWL(0 0 2u 0 2.01u {vdd})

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
.tran 5n 4u

* ---------------------------------------------------------------- figures
.meas tran vref_mv find par('v(vref) * 1000') at=1.9u

* time from the pd edge until vref is within 1 mV of vss
.meas tran t_low when v(vref)=1m fall=1 td=2u
.meas tran vref_pd_us param='(t_low - 2e-6) * 1e6'

.end
