* ----------------------------------------------------------------------------
* caps.sp   replica-to-integrator capacitance ratio of the MIM array
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- arrays
* One array for each node: that node is charged by 1 uA while the other
* nodes are held at vss, so each figure counts its coupling to the others.
Ia   0  a1p  1u
Va1  a1n 0 0
Va2  a2p 0 0
Va3  a2n 0 0
Va4  arp 0 0
Xa   a1p a1n a2p a2n arp 0  lact_caps

Ib   0  b1n  1u
Vb1  b1p 0 0
Vb2  b2p 0 0
Vb3  b2n 0 0
Vb4  brp 0 0
Xb   b1p b1n b2p b2n brp 0  lact_caps

Ic   0  c2p  1u
Vc1  c1p 0 0
Vc2  c1n 0 0
Vc3  c2n 0 0
Vc4  crp 0 0
Xc   c1p c1n c2p c2n crp 0  lact_caps

Id   0  d2n  1u
Vd1  d1p 0 0
Vd2  d1n 0 0
Vd3  d2p 0 0
Vd4  drp 0 0
Xd   d1p d1n d2p d2n drp 0  lact_caps

Ir   0  rrp  1u
Vr1  r1p 0 0
Vr2  r1n 0 0
Vr3  r2p 0 0
Vr4  r2n 0 0
Xr   r1p r1n r2p r2n rrp 0  lact_caps

.ic v(a1p)=0 v(b1n)=0 v(c2p)=0 v(d2n)=0 v(rrp)=0
.tran 20n 10u uic

* ---------------------------------------------------------------- figures
* C = I t / V at 0.5 V
.meas tran t1p when v(a1p)=0.5
.meas tran t1n when v(b1n)=0.5
.meas tran t2p when v(c2p)=0.5
.meas tran t2n when v(d2n)=0.5
.meas tran trp when v(rrp)=0.5
.meas tran c1p_pf param='t1p*2e6'
.meas tran crep_pf param='trp*2e6'
.meas tran ratio param='trp/t1p'
.meas tran ratio_min param='min(min(trp/t1p, trp/t1n), min(trp/t2p, trp/t2n))'
.meas tran ratio_max param='max(max(trp/t1p, trp/t1n), max(trp/t2p, trp/t2n))'

* the node ratio farthest from the unit count, 6/8
.meas tran ratio_worst param='0.75 - ratio_min > ratio_max - 0.75 ? ratio_min : ratio_max'

.end
