LACT wake, sleep after calibration and second wake, half full scale at the input
* ----------------------------------------------------------------------------
* wake.sp   power-down current, wake, settling, power, second wake
* ----------------------------------------------------------------------------
* en rises at 10 us, falls at 74 us after the first calibration and rises
* again at 106 us with the input still applied. The post script takes every
* figure from the saved waveforms. The controller's pd (xdut.pdi) rises with
* the final code and marks the end of the search for the power figures.

.include spice/lact_dac.spice
.include spice/lact_core.spice
.include spice/lact.spice
.model lact_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lact_ctrl.vvp"] delay=1n

* ----------------------------------------------------------------------------
* Supplies and loads
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vss   vss 0 0
iref  0 iref 1u
clp   outp 0 2p
cln   outn 0 2p
cr    ready 0 10f
c5    code5 0 10f
c4    code4 0 10f
c3    code3 0 10f
c2    code2 0 10f
c1    code1 0 10f
c0    code0 0 10f

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* 0.5 uA in each input resistor, antiphase, about vcm
vin   vin 0 0.101
ep    sp vcm vin 0 0.5
en_   sn vcm vin 0 -0.5
rsp   sp inp 1k
rsn   sn inn 1k
vclk  clkx 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk  clkx clk 50
venx  enx 0 PWL(0 0 10u 0 10.005u {vdd} 74u {vdd} 74.005u 0 106u 0 106.005u {vdd})
renx  enx en 50

xdut  vdd vss inp inn outp outn vcm iref clk en ready code5 code4 code3 code2 code1 code0 lact

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
save vdd#branch outp outn ready en xdut.pdi code5 code4 code3 code2 code1 code0
tran 10n 162u
let diff = v(outp) - v(outn)
let supply = -i(vdd)
wrdata wake_out.txt diff ready supply en xdut.pdi
wrdata wake_code.txt code5 code4 code3 code2 code1 code0
.endc
.end
