.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=========================
LACT design notes
=========================

Each entry is a failure seen in simulation while the first cut was built,
with its cause and the fix now in the sources. Every figure is from the
schematic, at tt unless a corner is named. Figures of the present design
come from `signoff run signoff/lact.toml`; figures of superseded versions
were read from block and whole-circuit decks run while designing, which are
not kept in the project.

1. Translinear loop
===================

1.1 DC gain 5 dB high in one integrator
---------------------------------------
The first cut returned the IB and charge followers (MB, MD) to vdd. Their
1.4 V drain-source voltage against the 0.4 V of the diode-connected loop
devices raised their current by about 15% at equal Vgs, which enters the
translinear product twice. A follower from a three-unit level stack (vdl,
about 0.6 V) now supplies both drains, and the output copy MO sits under a
cascode held at the loop node f, so it sees the same drain voltage as the
cross sink MX.

1.2 Residual gain error from the slope's rise with current
----------------------------------------------------------
The lvt unit's slope dVgs/dlnI rises by about 5% for each doubling of
current between 0.3 and 2 uA, so the devices carrying Iin + IA and IX + Io
see a different slope from the IA devices, and the gain of one integrator
came out 0.6 to 0.9 dB high. The IA + IB sink is 34.4/16 of the IB diode,
which sets IB to 1.15 IA; the gain after calibration is then -0.57 to
+0.20 dB over the corners.

1.3 Follower headroom at the hot corners
----------------------------------------
With the drain level vdl set by a 0.25 uA stack and one follower unit, the
followers MB and MD kept only 17 to 22 mV of Vds - Vdsat at ss_hot and
ff_hot, and the DC gain fell to -3.1 dB there. The stack now runs at 1 uA
and the follower is four units, which lifts vdl to about two loop Vgs, so
the followers see the diodes' own Vds and keep at least 150 mV at every
corner.

1.4 Pole per microampere lower than planned
-------------------------------------------
The class-AB quiescent current Io (about 1.2 uA with Ik = 1.6 uA) is large
beside IX, and the pole is set by the difference of two transconductances,
gm(IX + Io) - gm(Io). With the slope rising with current the difference is
smaller than IX / (n VT), so one integrator gives about 250 kHz per uA of
IX. IX0 was raised from 0.65 uA to 1.2 uA to keep typical near mid-code.

2. Current DAC
==============

2.1 Binary groups out of ratio
------------------------------
Groups drawn as single devices of 0.5 to 16 um width fell in different
pfet_01v8 model bins, and code 63 gave 1.82 uA against 1.48 uA. Every group
is now a number of 0.5 um fingers of the one unit, so all share the unit's
bin. Code 0, 32 and 63 then give 0.505, 1.009 and 1.498 uA at IX0 = 1.0 uA.

2.2 Replica copy ratio
----------------------
The replica groups were first drawn as stacks of units in series. A stack
does not divide by its length (four in series gave 0.29, not 0.25), and its
inner nodes, at a few nA, settled for microseconds after each code step, so
the ramp current rose by 12% within a ramp. Single devices of L = 18.5 um
then settled fast but sit in another model bin, and the copy ratio moved
from 0.07 (ff_cold) to 0.20 (ss_cold): the calibrated cutoff spread from
175 to 303 kHz against 161 to 245 kHz before calibration. Every DAC device
is now made of 0.5/4 fingers of one bin, a main unit being two fingers and a
replica unit one, so the ratio is 0.493 to 0.499 at every corner. The
replica capacitor grew to six units (7.5 pF) to keep k C / Crep near the
0.65 that the integrators' effective slope asks for.

2.3 Centring at typical
-----------------------
With the exact ratio the cutoff came out 4% low at every corner, and 182 kHz
at ss_hot. The replica's fixed group is 29.5 units against the main outputs'
32, which raises the calibrated IX by about 3% and centres tt at 194.5 kHz,
with 184.5 to 207.3 kHz over the corners.

2.4 DAC line boost
------------------
The first boost pulled extra current through the DAC's own line diodes, so
the lines sat well off their final value when the boost ended and the first
ramp saw the replica current drift by 1.4%. A diode four times wider now
joins each line with four times the current for the boost, which keeps the
line voltage, and the drift fell to 0.9% at tt. The residue comes from nbias.
When pd falls, the reference joins its local bias gates to nbias, which dips
by 90 mV and then overshoots, and is still 6 mV high when the boost ends
(the same with both boosts disabled). The DAC line is 7 mV off at that
moment and settles with a time constant near 1.5 us into the first ramp. The
project's ramp_start row (0.5%) is still missed; repeating the boost sinks
instead of widening them made it worse (0.83 to 1.46%) and was not kept.

3. Bias and start-up
====================

3.1 PMOS line boost raised every mirror
---------------------------------------
The wake boost first pulled extra current through the pbias diode. That
raised every PMOS copy fivefold for four cycles instead of only slewing the
line, and threw the reference into a slow recovery. The boost is now kept
in the DAC's own fixed lines only.

3.2 Reference too slow to settle for the first ramp
---------------------------------------------------
At 0.25 uA a branch the reference took 15 to 20 us to settle after wake,
because each 8-unit gate is about 2 pF and its feed mirrors were long
pfet_01v8 devices slewing from vdd. In the whole-circuit run vref was still
at 47 mV during the MSB ramp, so the MSB was always cleared and the search
ended at code 31. The branches now run at 1 uA, and vref settles within 8
to 10 us of pd falling, before the first decision.
The reference is powered down after ready, so the extra current does not
count in the enabled power.

3.3 Local bias gating shared charge with the lines
--------------------------------------------------
The reference's local nbias copy once carried 2,000 um2 of sink gates. When
pd fell it took its charge from nbias, which collapsed and took every NMOS
mirror with it for several microseconds. The sinks are now small (two
W = 8 um, L = 4 um devices in series each), so the shared charge is a small
part of the line's own.

3.4 Reference fed from both bias lines
--------------------------------------
With pbias feeds and nbias sinks the ratio of the two lines entered vref
with a weight of six. Every loop current now comes from nbias, with one
PMOS mirror per feed, and the 8-unit drains sit on a clamped node so that
barrier lowering does not move vref with the supply.

4. Comparator
=============

4.1 Latch inputs at ss_cold
---------------------------
pfet_01v8 latch inputs did not resolve at ss_cold even with 50 mV at the
input, because the preamplifier outputs near 0.7 V leave them no overdrive.
The StrongARM input pair is pfet_01v8_lvt.

4.2 Kickback and hold offset
----------------------------
Latch kickback raised the preamplifier outputs by 270 mV at ff_hot and moved
the trip point by up to 5 mV, and the NOR hold loaded the latch outputs
unequally. Clocked input switches now open before the tail fires, and two
inverters separate each latch output from the hold.

4.3 Preamplifier bandwidth
--------------------------
With eleven bleed units the preamplifier reached only 4.3 MHz at ss_hot. Ten
units give a gain of about 9 and at least 5.8 MHz at every corner.

4.4 Mirror turn-off at power-down
---------------------------------
The comparator mirrors decayed as 1/t after pd rose and still drew about
50 nA 1.5 us later. The mirror gates are now pulled to their rails.

4.5 Simulation of the latch
---------------------------
Trapezoidal integration rang on the clock edge and flipped the hold for one
time point, and coarse Gear steps held the latch at its metastable point for
90 ns. The offset bench bisects with one fire a step and a 0.05 ns step
limit. The system benches register the decision half a cycle after the fire,
so a short ring does not reach the controller.

5. Input stage
==============

5.1 One-stage amplifier
-----------------------
The amplifier output must sit near 1.0 V, one common-gate Vgs above the
virtual ground, which pushed the x-side input into triode, and the loop gain
was -3 dB. A two-stage Miller amplifier with its first-stage output near
0.6 V gives 47 to 51 dB over the corners.

5.2 Right-half-plane zero
-------------------------
Without a nulling resistor the phase margin was -7 to 57 degrees. 2 pF with
a 100 kOhm res_high_po in series gives 62 to 76 degrees.

5.3 Model bins of the sink and tail devices
-------------------------------------------
A single nfet_01v8 of L = 8 um against the L = 4 um nbias diode carried 30%
more than its ratio, and a pfet_01v8 of W = 2 um under the W = 4 um pbias
diode carried 24% more. Both are now built from the diode's own W and L,
two in series where half the current is wanted.

5.4 Amplifier noise
-------------------
The first amplifier made 60 uV rms over 200 kHz, because its loads had more
transconductance than its inputs. Inputs of 50/4 in weak inversion and
stacked 3/20 loads bring it to 45 uV.

6. Controller and co-simulation
===============================

6.1 Reset lost at time zero
---------------------------
d_cosim sets its inputs before Icarus's processes wait on them, so the first
fall of en was lost and pd, rst and code bit 5 sat at 0 V until the first
clock edge. Every output is now also gated by en, so it takes its reset
value whenever en is low.

6.2 Missing controller image
----------------------------
ngspice only warns when it cannot open the .vvp image. The benches check
for the image and fail, and the co-simulation make target fails on any
error or missing figure.

7. Open problems
================

7.1 Noise
---------
Each loop device adds shot noise that reaches the input with a gain of about
(Iin + IA) / IA, because the input diode carries the class-A bias as well as
IA. With Ik = 1.6 uA and IA = 1.2 uA the loop devices of the first
integrator alone came to about 190 uV, and cal gave 487 uV rms at tt. In a
first attempt each RGC now takes 1 uA (Isub) out of its output ahead of the
integrator, which leaves 0.1 uA in the input diode at full scale with the
common mode 20 mV off on the lowest resistor and code 18. The noise fell to
416 uV at tt, with the IB trim moved to 1.12 IA to keep the gain centred.
The row is still missed by a factor of two; it needs a class-AB input
stage or more current.

7.2 Enabled power
-----------------
wake gives 114 uW against the 90 uW limit at tt. Of about 63 uA, the DAC
draws 25 uA, of which 7 uA is steered to the dump, the integrators 26 uA
and the input stages 10 uA. The pole per microampere of IX (note 1.4) sets most of it.
