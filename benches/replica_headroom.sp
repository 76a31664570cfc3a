* ----------------------------------------------------------------------------
* replica_headroom.sp   replica copy and cascode margins at codes 0 and 63
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd   vdd   0     {vdd}
Iref  0     iref  1u
Ven   en    0     {vdd}
Vbst  boost 0     0

* ---------------------------------------------------------------- ramp held high
* The copy sees its lowest drain margin at the top of a ramp, so the ramp is
* held above the highest vref of the corners.
Vrst  rst   0     0
Vrun  run   0     {vdd}
Vrunb runb  0     0
Vpd   pd    0     0
Vramp ramp  0     0.4

* ---------------------------------------------------------------- code
* d is high and b low for a bit that is on
Vd0   d0    0     0
Vd1   d1    0     0
Vd2   d2    0     0
Vd3   d3    0     0
Vd4   d4    0     0
Vd5   d5    0     0
Vb0   b0b   0     {vdd}
Vb1   b1b   0     {vdd}
Vb2   b2b   0     {vdd}
Vb3   b3b   0     {vdd}
Vb4   b4b   0     {vdd}
Vb5   b5b   0     {vdd}

* ---------------------------------------------------------------- circuit
.include spice/lact_dac.spice
Xbias vdd 0 iref en vcm nbias pbias nbiasr                   lact_bias
Xdac  vdd 0 en nbias boost pd d0 d1 d2 d3 d4 d5 b0b b1b b2b b3b b4b b5b
+     o1fp o1gp o1fn o1gn o1x o1b o2fp o2gp o2fn o2gn o2x o2b rep  lact_dac
Xrep  vdd 0 rep ramp rst run runb pd                     lact_replica

* The integrators' degenerated diodes hold the main outputs at 0.7 to 0.95 V
* (o1x at tt over the codes), so the sources sit at the middle of that range.
Vo1   o1fp  0     0.8
Vo2   o1gp  0     0.8
Vo3   o1fn  0     0.8
Vo4   o1gn  0     0.8
Vo5   o1x   0     0.8
Vo6   o1b   0     0.8
Vo7   o2fp  0     0.8
Vo8   o2gp  0     0.8
Vo9   o2fn  0     0.8
Vo10  o2gn  0     0.8
Vo11  o2x   0     0.8
Vo12  o2b   0     0.8

.control
* ---------------------------------------------------------------- code 0
op
let m0 = vector(4)
let m0[0] = abs(@m.xdac.xrep.xmf.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xrep.xmf.msky130_fd_pr__pfet_01v8[vdsat])
let m0[1] = abs(@m.xdac.xrep.xmfk.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xrep.xmfk.msky130_fd_pr__pfet_01v8[vdsat])
let m0[2] = abs(@m.xdac.xbias.xmh2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xbias.xmh2.msky130_fd_pr__pfet_01v8[vdsat])
let m0[3] = abs(@m.xdac.xbias.xmhk.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xbias.xmhk.msky130_fd_pr__pfet_01v8[vdsat])
let code0_min_mv = 1000 * vecmin(m0)
let copy0 = abs(@m.xrep.xm4.msky130_fd_pr__pfet_01v8[id])
let ratio0 = copy0 / abs(i(vo5))
echo "code0_min_mv = $&code0_min_mv"
echo "ratio0 = $&ratio0"

* ---------------------------------------------------------------- code 63
let supply = v(vdd)
alter vd0 dc = $&supply
alter vd1 dc = $&supply
alter vd2 dc = $&supply
alter vd3 dc = $&supply
alter vd4 dc = $&supply
alter vd5 dc = $&supply
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
op
let m63 = vector(6)
let m63[0] = abs(@m.xdac.xrep.xmf.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xrep.xmf.msky130_fd_pr__pfet_01v8[vdsat])
let m63[1] = abs(@m.xdac.xrep.xmfk.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xrep.xmfk.msky130_fd_pr__pfet_01v8[vdsat])
let m63[2] = abs(@m.xdac.xbias.xmh2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xbias.xmh2.msky130_fd_pr__pfet_01v8[vdsat])
let m63[3] = abs(@m.xdac.xbias.xmhk.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xbias.xmhk.msky130_fd_pr__pfet_01v8[vdsat])
let m63[4] = abs(@m.xdac.xrep.xmb5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xrep.xmb5.msky130_fd_pr__pfet_01v8[vdsat])
let m63[5] = abs(@m.xdac.xrep.xmk5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xrep.xmk5.msky130_fd_pr__pfet_01v8[vdsat])
let code63_min_mv = 1000 * vecmin(m63)
let copy63 = abs(@m.xrep.xm4.msky130_fd_pr__pfet_01v8[id])
let ratio63 = copy63 / abs(i(vo5))
echo "code63_min_mv = $&code63_min_mv"
echo "ratio63 = $&ratio63"
.endc

.end
