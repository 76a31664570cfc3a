* ----------------------------------------------------------------------------
* lact.spice   LACT top level, analog core and calibration controller
* ----------------------------------------------------------------------------
* The controller runs in Icarus through d_cosim. The including deck gives the
* model card lact_ctrl, because only the deck knows where build/rtl lies:
*   .model lact_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lact_ctrl.vvp"] delay=1n

.subckt lact vdd vss inp inn outp outn vcm iref clk en ready
+ code5 code4 code3 code2 code1 code0

xcore  vdd vss inp inn outp outn vcm iref en
+      c0 c1 c2 c3 c4 c5 rsti runi firei boosti pdi cmp  lact_core

* ----------------------------------------------------------------------------
* Controller and bridges
* ----------------------------------------------------------------------------
* Both adc_bridge thresholds sit at mid-rail, so a slow edge never passes an
* unknown state that Icarus would count as a second edge. out_undef is a
* rail, so the operating point never parks the buffers at mid-rail.
aadc   [clk en cmp] [clk_d en_d cmp_d]  lact_adc
actrl  [clk_d en_d cmp_d]
+      [code5_d code4_d code3_d code2_d code1_d code0_d ready_d boost_d rst_d run_d fire_d pd_d]
+      lact_ctrl
adac   [code5_d code4_d code3_d code2_d code1_d code0_d ready_d boost_d rst_d run_d fire_d pd_d]
+      [c5 c4 c3 c2 c1 c0 ready boosti rsti runi firei pdi]
+      lact_dac
adacc  [code5_d code4_d code3_d code2_d code1_d code0_d]
+      [code5 code4 code3 code2 code1 code0]
+      lact_dac

.model lact_adc  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model lact_dac  dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f
+                           t_rise=5n t_fall=5n

.ends lact
