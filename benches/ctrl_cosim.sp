LACT calibration controller in ngspice through d_cosim on Icarus
* ----------------------------------------------------------------------------
* ctrl_cosim.sp   Controller co-simulation with bridges and a fixed cmp
* ----------------------------------------------------------------------------
* cmp is high only across the decisions of bits 4 and 1, so the search ends
* at code 45. ready rises on the 53rd rising clock edge after en (54.5 us).

.param vdd = 1.8

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
vdd  vdd  0  {vdd}
vclk clk  0  PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
ven  en   0  PWL(0 0  2u 0  2.005u {vdd})
vcmp cmp  0  PWL(0 0  21u 0  21.005u {vdd}  23u {vdd}  23.005u 0
+                     39u 0  39.005u {vdd}  41u {vdd}  41.005u 0)

* ----------------------------------------------------------------------------
* Controller and bridges
* ----------------------------------------------------------------------------
* Both input thresholds sit at mid-rail, so that a slow clock edge never
* passes through an unknown state, which Icarus would count as a second edge.
aadc  [clk en cmp] [clk_d en_d cmp_d] lact_adc
actrl [clk_d en_d cmp_d]
+     [code5_d code4_d code3_d code2_d code1_d code0_d ready_d boost_d rst_d run_d fire_d pd_d]
+     lact_ctrl
adac  [code5_d code4_d code3_d code2_d code1_d code0_d ready_d boost_d rst_d run_d fire_d pd_d]
+     [code5 code4 code3 code2 code1 code0 ready boost rst run fire pd]
+     lact_dac

.model lact_ctrl d_cosim  simulation="ivlng" sim_args=["$ROOT/build/rtl/lact_ctrl.vvp"] delay=1n
.model lact_adc  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model lact_dac  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                           t_rise=5n t_fall=5n

* ----------------------------------------------------------------------------
* Loads and code readout
* ----------------------------------------------------------------------------
cload5 code5 0 10f
cload4 code4 0 10f
cload3 code3 0 10f
cload2 code2 0 10f
cload1 code1 0 10f
cload0 code0 0 10f
cloadr ready 0 10f
bcode  code_value 0 V = (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
.tran 20n 56u
.save v(code_value) v(ready) v(pd) v(fire)
.meas tran t_ready  WHEN v(ready)={vdd/2} RISE=1
.meas tran ready_us PARAM='t_ready*1e6'
.meas tran code     FIND v(code_value) AT=55u
.meas tran t_pd     WHEN v(pd)={vdd/2} RISE=1 TD=3u
.meas tran pd_us    PARAM='t_pd*1e6'
.end
