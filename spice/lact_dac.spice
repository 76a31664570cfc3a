* ----------------------------------------------------------------------------
* lact_dac.spice   current DAC, bias leaf and thirteen switched outputs
* ----------------------------------------------------------------------------

.subckt lact_dac vdd vss en nbias boost pd d0 d1 d2 d3 d4 d5 b0b b1b b2b b3b b4b b5b
+ o1fp o1gp o1fn o1gn o1x o1b o2fp o2gp o2fn o2gn o2x o2b rep

* ----------------------------------------------------------------------------
* Lines, boost and power-down
* ----------------------------------------------------------------------------
* The lines run at full current while pd is low and drop once the code is held.
xbias  vdd vss en nbias boost vdp vdc dump
+      o1fp o1gp o1fn o1gn o1x o1b o2fp o2gp o2fn o2gn o2x o2b rep pd
+      lact_dac_bias

* ----------------------------------------------------------------------------
* Switched outputs
* ----------------------------------------------------------------------------
* The leaf's d[5:0] and b[5:0]b buses run MSB first.
xo1fp  vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o1fp  lact_dac_out fingers=6
xo1gp  vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o1gp  lact_dac_out fingers=6
xo1fn  vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o1fn  lact_dac_out fingers=6
xo1gn  vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o1gn  lact_dac_out fingers=6
xo1x   vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o1x   lact_dac_out fingers=6
xo1b   vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o1b   lact_dac_out fingers=6
xo2fp  vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o2fp  lact_dac_out fingers=6
xo2gp  vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o2gp  lact_dac_out fingers=6
xo2fn  vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o2fn  lact_dac_out fingers=6
xo2gn  vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o2gn  lact_dac_out fingers=6
xo2x   vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o2x   lact_dac_out fingers=6
xo2b   vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump o2b   lact_dac_out fingers=6

* A replica unit of five fingers against six gives the copy ratio of 5/6.
* Its fixed group is 26 units and the half unit in lact_dac_bias makes it
* 26.5. The half unit short makes the search, which keeps a bit while the
* ramp stays below the trip, return the nearest code rather than the code
* below. The other five units centre typical: the neutralisers took the
* charging-gate lift out of the integrators, so the pole per IX fell.
xrep   vdd vdp vdc d5 d4 d3 d2 d1 d0 b5b b4b b3b b2b b1b b0b dump rep   lact_dac_out fingers=5 fixed_units=26

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
Cw_vdp   vdp   vss  50f
Cw_vdc   vdc   vss  50f
Cw_dump  dump  vss  30f
Cw_o1fp  o1fp  vss  10f
Cw_o1gp  o1gp  vss  10f
Cw_o1fn  o1fn  vss  10f
Cw_o1gn  o1gn  vss  10f
Cw_o1x   o1x   vss  10f
Cw_o1b   o1b   vss  10f
Cw_o2fp  o2fp  vss  10f
Cw_o2gp  o2gp  vss  10f
Cw_o2fn  o2fn  vss  10f
Cw_o2gn  o2gn  vss  10f
Cw_o2x   o2x   vss  10f
Cw_o2b   o2b   vss  10f
Cw_rep   rep   vss  10f

.ends lact_dac
