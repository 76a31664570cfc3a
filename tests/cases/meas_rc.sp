RC low-pass, wrdata reader case
* ----------------------------------------------------------------------------
* meas_rc.sp   RC low-pass for the wrdata reader tests
* ----------------------------------------------------------------------------
* R = 1 kOhm, C = 1 nF, so f-3dB = 159.155 kHz and tau = 1 us.
* Run from tests/cases: ngspice -b meas_rc.sp

vin in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 20u 40u)
r1  in out 1k
c1  out 0 1n

.control
ac dec 50 1k 10meg
wrdata meas_rc_ac.txt v(out) v(in)
set wr_vecnames
set wr_singlescale
wrdata meas_rc_ac_names.txt v(out) v(in)
unset wr_vecnames
unset wr_singlescale
tran 10n 15u 0 20n
wrdata meas_rc_tran.txt v(out) v(in)
.endc
.end
