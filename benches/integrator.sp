* ----------------------------------------------------------------------------
* integrator.sp   DC current gain of one integrator
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd   vdd  0  {vdd}
Ven   en   0  {vdd}

* ---------------------------------------------------------------- bias
* pbias from a 1 uA diode of the bias cell's size; IA, IAg, IB and IX as
* the DAC gives them near mid-code at typical
Ipb   pbias  0      1u
Xpb   pbias  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ifp   vdd  iafp  0.75u
Igp   vdd  iagp  0.75u
Ifn   vdd  iafn  0.75u
Ign   vdd  iagn  0.75u
Ix    vdd  ix    0.75u
Ib    vdd  ib    0.75u

* ---------------------------------------------------------------- input
* class-AB input pair about a 0.75 uA idle current, stepped by +/-50 nA
Iinp  vdd  inp  0.75u
Iinn  vdd  inn  0.75u

* ---------------------------------------------------------------- output
* every copy held at the next integrator's input level
Vpa   outpa  0  0.37
Vpb   outpb  0  0.37
Vna   outna  0  0.37
Vnb   outnb  0  0.37

Xint  vdd 0 inp inn cp cn outpa outpb outna outnb iafp iagp iafn iagn ix ib pbias en
+     lact_integrator

* ---------------------------------------------------------------- analyses
.control
alter iinp dc = 0.775u
alter iinn dc = 0.725u
op
let up = i(vpa) + i(vpb) - i(vna) - i(vnb)
alter iinp dc = 0.725u
alter iinn dc = 0.775u
op
let down = i(vpa) + i(vpb) - i(vna) - i(vnb)
let gain = (op1.up - down) / 100n
let gain_db = 20 * log10(gain)
print gain_db
.endc

.end
