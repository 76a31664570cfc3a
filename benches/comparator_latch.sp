* ----------------------------------------------------------------------------
* comparator_latch.sp   latch decision time and hold behind the preamplifier
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd   vdd  0  {vdd}
Vpd   pd   0  0
Vclr  clr  0  PWL(0 {vdd} 200n {vdd} 205n 0 3.2u 0 3.205u {vdd})

* ---------------------------------------------------------------- bias lines
Inb   vdd    nbias  1u
Xnb   nbias  nbias  0    0    sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipb   pbias  0      1u
Xpb   pbias  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- input
* inp sits 1 mV above inn for the first two fires, 1 mV below for the third
* and above again for the fourth, which clr must override. With the
* preamplifier gain this puts about 9 mV on the latch.
Vref  refin  0     0.29
Vdif  dif    refin PWL(0 1m 1.9u 1m 1.95u -1m 2.9u -1m 2.95u 1m)
Rinp  dif    inp   10k
Rinn  refin  inn   10k

* ---------------------------------------------------------------- clock
* fire for 500 ns every 1 us, as in the calibration
Vclk  clk  0  PULSE(0 {vdd} 500n 5n 5n 495n 1u)

* ---------------------------------------------------------------- circuit
Xpre  vdd 0 inp inn outp outn nbias pbias pd             lact_preamp
Xlat  vdd 0 outp outn clk clr q qb                       lact_latch
Coutp  outp  0  5f
Coutn  outn  0  5f
Cq     q     0  5f
Cqb    qb    0  5f

.control
save v(clk) v(q) v(qb) v(vdd) v(xlat.ob)
tran 0.05n 4.2u 0 0.1n
let vhalf = 0.5 * v(vdd)[0]

* first fire after the clear: q rises
meas tran t_clk1 when v(clk)=vhalf rise=1
meas tran t_q1 when v(q)=vhalf rise=1
let t_set_ns = 1e9 * (t_q1 - t_clk1)
echo "t_set_ns = $&t_set_ns"

* q must hold through the precharge before the next fire
meas tran q_hold find v(q) at=1.45u
let hold_ok = q_hold gt vhalf
echo "hold_ok = $&hold_ok"

* fire after the input changed sign: q falls
meas tran t_clk3 when v(clk)=vhalf rise=3
meas tran t_q3 when v(q)=vhalf fall=1
let t_reset_ns = 1e9 * (t_q3 - t_clk3)
echo "t_reset_ns = $&t_reset_ns"

* clr high holds q low although the fourth fire decides high
meas tran q_clr find v(q) at=3.9u
meas tran ob_clr find v(xlat.ob) at=3.9u
let clear_ok = (q_clr lt vhalf) and (ob_clr gt vhalf)
echo "clear_ok = $&clear_ok"
.endc
.end
