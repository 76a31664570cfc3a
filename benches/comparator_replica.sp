* ----------------------------------------------------------------------------
* comparator_replica.sp   replica ramp, switch charge and hold droop
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd   vdd   0     {vdd}

* ---------------------------------------------------------------- controls
* Cycle of one bit with 5 ns edges: reset for 1 us, ramp for 4 us, hold,
* reset again at 6 us.
Vrst  rst   0     PWL(0 {vdd} 1u {vdd} 1.005u 0 6u 0 6.005u {vdd})
Vrun  run   0     PWL(0 0 1u 0 1.005u {vdd} 5u {vdd} 5.005u 0)
Vrunb runb  0     PWL(0 {vdd} 1u {vdd} 1.005u 0 5u 0 5.005u {vdd})

* ---------------------------------------------------------------- copy current
* k IX at the target, about 0.155 uA; the DAC output is cascoded, so a
* current source is close to what the pin sees.
Iin   vdd   iin   0.155u

* ---------------------------------------------------------------- circuit
Xrep  vdd 0 iin ramp rst run runb 0                      lact_replica
Xc1   ramp  0  sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1
Xc2   ramp  0  sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1

.control
save v(ramp) v(iin)
tran 2n 6.5u

* capacitance from the slope in the middle of the ramp
let icopy = @iin[dc]
meas tran r2 find v(ramp) at=2u
meas tran r4 find v(ramp) at=4u
let ceff_pf = 1e12 * icopy * 2u / (r4 - r2)
echo "ceff_pf = $&ceff_pf"

* held value when the latch fires, against the slope times four periods
meas tran held find v(ramp) at=5.5u
let ramp_mv = 1000 * held
echo "ramp_mv = $&ramp_mv"
let ideal = (r4 - r2) * 2
let step_mv = 1000 * (held - ideal)
echo "step_mv = $&step_mv"

* droop over the half cycle of hold
meas tran h1 find v(ramp) at=5.05u
let droop_uv = 1e6 * (h1 - held)
echo "droop_uv = $&droop_uv"

* the copy's pin in both steering states, and its step
meas tran iin_dump find v(iin) at=0.9u
meas tran iin_run find v(iin) at=3u
let iin_dump_mv = 1000 * iin_dump
let iin_run_mv = 1000 * iin_run
let iin_step_mv = iin_run_mv - iin_dump_mv
echo "iin_dump_mv = $&iin_dump_mv"
echo "iin_run_mv = $&iin_run_mv"
echo "iin_step_mv = $&iin_step_mv"

* reset leaves the ramp at vss
meas tran rest find v(ramp) at=6.4u
let reset_uv = 1e6 * rest
echo "reset_uv = $&reset_uv"
.endc
.end
