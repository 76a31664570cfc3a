* ----------------------------------------------------------------------------
* offset.sp   comparator trip point against the reference
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd   vdd  0  {vdd}
Vpd   pd   0  0
Vclr  clr  0  PWL(0 {vdd} 10n {vdd} 12n 0)

* ---------------------------------------------------------------- bias lines
Inb   vdd    nbias  1u
Xnb   nbias  nbias  0    0    sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipb   pbias  0      1u
Xpb   pbias  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- input
* A stepped search holds the input still for each fire, as the replica does
* between run falling and the fire. The node is the replica's own two MIM
* units behind 10 MOhm, so it keeps any kick through the fire as the real
* ramp would.
Vbase  base   0      0.25
Rsrc   base   ramp   10meg
Xc1    ramp   0      sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
Xc2    ramp   0      sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1

* ---------------------------------------------------------------- clock
* one fire per step: clr until 10 ns, fire at 20 ns, read q at 45 ns
Vclk  clk  0  PULSE(0 {vdd} 20n 5n 5n 100n 1u)

* ---------------------------------------------------------------- comparator path
Xref  vdd 0 nbias pbias pd vref                          lact_reference
Xpre  vdd 0 ramp vref outp outn nbias pbias pd           lact_preamp
Xlat  vdd 0 outp outn clk clr q qb                       lact_latch

* ---------------------------------------------------------------- loads
Cvref  vref  0  5f
Coutp  outp  0  5f
Coutn  outn  0  5f
Cq     q     0  5f
Cqb    qb    0  5f

* The latch regenerates in about 0.2 ns behind a clock chain of 0.1 ns
* stages. Longer steps let the integration hold it at its metastable point,
* ring on the clock edges or move the trip by a millivolt, so every fire
* runs with a 0.05 ns step limit.

.control
save v(q) v(outp) v(outn) v(vdd) v(vref)

* reference alone
op
let vr = v(vref)
let vref_mv = 1000 * vr
echo "vref_mv = $&vref_mv"
let half = 0.5 * v(vdd)
set vhalf = $&half
let edge = vr - 0.015
set lo = $&edge
let edge = vr + 0.015
set hi = $&edge

* both ends of the 30 mV window must decide the right way
alter vbase dc = $lo
tran 0.05n 50n 0 0.05n
meas tran q_low find v(q) at=45n
let bad = q_low gt $vhalf
set bad_low = $&bad
alter vbase dc = $hi
tran 0.05n 50n 0 0.05n
meas tran q_high find v(q) at=45n
let bad = (q_high lt $vhalf) + $bad_low

if bad eq 0
  * bisection, 12 fires down to 7 uV
  repeat 12
    let mid = ($lo + $hi) / 2
    set mid = $&mid
    alter vbase dc = $mid
    tran 0.05n 50n 0 0.05n
    meas tran q_end find v(q) at=45n
    if q_end > $vhalf
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let trip = ($lo + $hi) / 2
  let trip_mv = 1000 * trip
  echo "trip_mv = $&trip_mv"

  * preamplifier gain at the trip point, from two operating points 1 mV apart
  let vlo = trip - 0.001
  let vhi = trip + 0.001
  set vhi = $&vhi
  alter vbase dc = $&vlo
  op
  let dlo = v(outp) - v(outn)
  set dlo = $&dlo
  alter vbase dc = $vhi
  op
  let gain = (v(outp) - v(outn) - $dlo) / 0.002
  echo "gain = $&gain"
else
  echo "offset: the trip point lies outside vref +/- 15 mV"
end
.endc
.end
