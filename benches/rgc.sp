lact_rgc loop gain, phase margin and headroom
* ----------------------------------------------------------------------------
* rgc.sp   regulated-cascode side, loop broken at the gate
* ----------------------------------------------------------------------------
* The loop is closed for DC by Lbreak and opened for AC, where Cinj drives
* the common-gate device's gate from Vinj. The amplifier output carries a
* replica of that gate (XMgate) because the break removes the real one.
* Its source follows vcm through an ideal copy, so the replica's current
* does not load the vcm follower.

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* vcm, nbias and pbias come from the circuit's own generator, so every corner
* runs at its own common mode.
Vdd    vdd    0  {vdd}
Vss    vss    0  0
Iref   0      iref  1u
Ven    en     0  {vdd}
Vboost boost  0  0
Xbias  vdd vss iref en vcm nbias pbias nbiasr lact_bias

* ----------------------------------------------------------------------------
* Input source at vcm plus an offset
* ----------------------------------------------------------------------------
Voff   off    0    0
Esrc   src    vcm  off 0 1
Rsrc   src    pad  1k

* ----------------------------------------------------------------------------
* Split mirror diode as the load of the common-gate drain
* ----------------------------------------------------------------------------
XMload out out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=24 nf=1 ad=6.96 pd=48.58 as=6.96 ps=48.58
+      nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
Lbreak amp  cg   1e9
Cinj   inj  cg   1
Vinj   inj  0    dc 0 ac 1
Vgdrain  gate_drain  0  0.9
Egsource gate_source 0  vcm 0 1
XMgate gate_drain amp gate_source gate_source sky130_fd_pr__nfet_01v8_lvt L=1 W=60 nf=1
+      ad=17.4 pd=120.58 as=17.4 ps=120.58 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 mult=1 m=1

Xdut vdd vss pad vcm out amp cg nbiasr pbias lact_rgc

.control
* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let x_error_mv = 1000*(v(xdut.x) - v(vcm))
let regulated  = abs(x_error_mv) lt 5
let ik_ua      = 1e6*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let i_cg_ua    = 1e6*@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
let vcm_v      = v(vcm)
let i_tail_ua  = 1e6*@m.xdut.xm6.msky130_fd_pr__pfet_01v8[id]
let i_second_ua = 1e6*@m.xdut.xm14.msky130_fd_pr__nfet_01v8[id]
let v_cg       = v(cg)

let v_out      = v(out)

* Saturation margins, Vds - Vdsat in mV
let sat_sink_mv        = 1000*(abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds])     - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_cg_mv          = 1000*(abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let sat_tail_mv        = 1000*(abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds])     - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_in_x_mv        = 1000*(abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_in_vcm_mv      = 1000*(abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_load_in_mv     = 1000*(abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vds])    - abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_load_out_mv    = 1000*(abs(@m.xdut.xm12.msky130_fd_pr__nfet_01v8[vds])    - abs(@m.xdut.xm12.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_second_mv      = 1000*(abs(@m.xdut.xm14.msky130_fd_pr__nfet_01v8[vds])    - abs(@m.xdut.xm14.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_second_load_mv = 1000*(abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8[vds])    - abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8[vdsat]))
let margins     = vector(9)
let margins[0]  = sat_sink_mv
let margins[1]  = sat_cg_mv
let margins[2]  = sat_tail_mv
let margins[3]  = sat_in_x_mv
let margins[4]  = sat_in_vcm_mv
let margins[5]  = sat_load_in_mv
let margins[6]  = sat_load_out_mv
let margins[7]  = sat_second_mv
let margins[8]  = sat_second_load_mv
let sat_min_mv  = minimum(margins)

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
ac dec 20 1 1g
let loop       = -v(amp)/v(cg)
let loop_db    = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gain_at_1k find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase at=unity_hz
let pm_deg    = 180 + unity_phase
let unity_khz = unity_hz/1000

* ----------------------------------------------------------------------------
* Input resistor and full scale with the common mode 20 mV off
* ----------------------------------------------------------------------------
alter voff dc = 0.12
op
let regulated  = abs(v(xdut.x) - v(vcm)) lt 5m
let r_in_kohm  = (v(pad) - v(xdut.x))/(v(src) - v(pad))
let i_cg_fs_ua = 1e6*@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[id]

alter voff dc = -0.12
op
let regulated    = abs(v(xdut.x) - v(vcm)) lt 5m
let sat_cg_fs_mv = 1000*(abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Nothing is printed from an operating point that does not hold x at vcm,
* so a failed or wrong solution leaves the rows unmeasured.
setplot op1
if regulated
  setplot ac1
  echo "loop_gain_db = $&gain_at_1k"
  echo "pm_deg = $&pm_deg"
  echo "unity_khz = $&unity_khz"
  setplot op1
  echo "x_error_mv = $&x_error_mv"
  echo "ik_ua = $&ik_ua"
  echo "i_cg_ua = $&i_cg_ua"
  echo "vcm_v = $&vcm_v"
  echo "i_tail_ua = $&i_tail_ua"
  echo "i_second_ua = $&i_second_ua"
  echo "v_cg = $&v_cg"
  echo "v_out = $&v_out"
  echo "sat_sink_mv = $&sat_sink_mv"
  echo "sat_cg_mv = $&sat_cg_mv"
  echo "sat_tail_mv = $&sat_tail_mv"
  echo "sat_in_x_mv = $&sat_in_x_mv"
  echo "sat_in_vcm_mv = $&sat_in_vcm_mv"
  echo "sat_load_in_mv = $&sat_load_in_mv"
  echo "sat_load_out_mv = $&sat_load_out_mv"
  echo "sat_second_mv = $&sat_second_mv"
  echo "sat_second_load_mv = $&sat_second_load_mv"
  echo "sat_min_mv = $&sat_min_mv"
else
  echo "rgc: x is $&x_error_mv mV off vcm, the operating point did not regulate"
end
setplot op2
if regulated
  echo "r_in_kohm = $&r_in_kohm"
  echo "i_cg_fs_ua = $&i_cg_fs_ua"
end
setplot op3
if regulated
  echo "sat_cg_fs_mv = $&sat_cg_fs_mv"
end
.endc
.end
