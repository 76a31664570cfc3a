* ----------------------------------------------------------------------------
* lact_core.spice   LACT analog core, leaf cells wired
* ----------------------------------------------------------------------------
* Logic inputs (c0..c5, rsti, runi, firei, boosti, pdi) come from the
* controller's bridges and pass lact_buffer before reaching any analog cell.

.subckt lact_core vdd vss inp inn outp outn vcm iref en
+ c0 c1 c2 c3 c4 c5 rsti runi firei boosti pdi cmp

* ----------------------------------------------------------------------------
* Bias and logic buffers
* ----------------------------------------------------------------------------
xbias  vdd vss iref en vcm nbias pbias nbiasr  lact_bias
xbuf   vdd vss c0 c1 c2 c3 c4 c5 rsti runi firei boosti pdi
+      d0 d1 d2 d3 d4 d5 b0b b1b b2b b3b b4b b5b rst run runb fire boost pd
+      lact_buffer

* ----------------------------------------------------------------------------
* Current DAC
* ----------------------------------------------------------------------------
* pd is high from the final code on, so d0..d5 open both switches of every
* unit that is off and nothing is dumped once the code is held, and the DAC
* lines drop to their settled current.
xdac   vdd vss en nbias boost pd d0 d1 d2 d3 d4 d5 b0b b1b b2b b3b b4b b5b
+      o1fp o1gp o1fn o1gn o1x o1b o2fp o2gp o2fn o2gn o2x o2b rep
+      lact_dac

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
xrgcp  vdd vss inp vcm rp ampp ampp nbiasr pbias  lact_rgc
xrgcn  vdd vss inn vcm sn ampn ampn nbiasr pbias  lact_rgc
xsplit vdd vss rp sn a1n a1p o1x  lact_split

* int1 halves drive int2 together; int2 halves split between the outputs
xint1  vdd vss a1p a1n e1p e1n a2p a2p a2n a2n
+      o1fp o1gp o1fn o1gn o1x o1b pbias en  lact_integrator
xint2  vdd vss a2p a2n e2p e2n outn sinkp outp sinkn
+      o2fp o2gp o2fn o2gn o2x o2b pbias en  lact_integrator
xout   vdd vss sinkp sinkn outp outn vcm  lact_output
xcaps  e1p e1n e2p e2n ramp vss  lact_caps

* ----------------------------------------------------------------------------
* Calibration comparator
* ----------------------------------------------------------------------------
xref   vdd vss nbias pbias pd vref  lact_reference
xrep   vdd vss rep ramp rst run runb pd  lact_replica
xpre   vdd vss ramp vref prp prn nbias pbias pd  lact_preamp
xlatch vdd vss prp prn fire pd cmp cmpb  lact_latch

.ends lact_core
