* ----------------------------------------------------------------------------
* comparator_preamp.sp   preamplifier gain, bandwidth and input load
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd   vdd  0  {vdd}
Vpd   pd   0  0
Vclk  clk  0  0
Vclr  clr  0  0

* ---------------------------------------------------------------- bias lines
Inb   vdd    nbias  1u
Xnb   nbias  nbias  0    0    sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipb   pbias  0      1u
Xpb   pbias  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- input
* The input sits on the reference level found by the first operating point.
Vin   src  0    0.25  ac 1
Rsrc  src  inp  10k

* ---------------------------------------------------------------- circuit
Xref  vdd 0 nbias pbias pd vref                          lact_reference
Xpre  vdd 0 inp vref outp outn nbias pbias pd            lact_preamp
Xlat  vdd 0 outp outn clk clr q qb                       lact_latch
Cvref  vref  0  5f
Coutp  outp  0  5f
Coutn  outn  0  5f

.control
save v(vref) v(outp) v(outn) i(vin)
op
let vref0 = v(vref)
alter vin dc = $&vref0
op
let cm_mv = 500 * (v(outp) + v(outn))
echo "out_cm_mv = $&cm_mv"

ac dec 20 1k 100meg
let gd = mag(v(outp) - v(outn))
let gain = gd[0]
echo "gain = $&gain"
let edge = gain / sqrt(2)
meas ac bw when gd=edge fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
let cin = abs(imag(i(vin))) / (2 * pi * frequency)
let cin_ff = 1e15 * cin[0]
echo "cin_ff = $&cin_ff"
.endc
.end
