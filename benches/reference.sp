* ----------------------------------------------------------------------------
* reference.sp   vref of the reference from a 1 uA bias pair
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd   vdd  0  {vdd}
Vpd   pd   0  0

* ---------------------------------------------------------------- bias pair
Inb   vdd    nbias  1u
Xnb   nbias  nbias  0    0    sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipb   pbias  0      1u
Xpb   pbias  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- reference
Xref  vdd 0 nbias pbias pd vref  lact_reference
Cvref vref 0 5f

.dc Vpd 0 1m 1m
.meas dc vref_mv find par('v(vref) * 1000') at=0

.end
