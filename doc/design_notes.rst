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

2.5 Ramp error measured against the wrong reference
---------------------------------------------------
The first ramp-start figure compared the replica current at the start and
the end of each ramp, so it measured drift within a ramp and missed an error
that stays for the whole ramp. The cal bench now takes the replica current
averaged over each ramp and vref at each fire, and compares them with static
operating points of the same circuit at the six trial codes of the search
(rst and run held high, pd low). The largest of the twelve errors is
ramp_err_pct. On the circuit before the class-AB split it gave 0.35% at tt
(codes 32, 48, 40, 36, 34 and 33), inside the 0.5% of the ramp_start row,
against the 0.88% that the drift figure had shown.

2.6 Replica trim by length
--------------------------
The replica was first trimmed against the main outputs by drawing its units
longer (L = 4.85 um against 4 um). The copy ratio at code 0 then came out
0.757 at tt, 0.752 at ss_cold and 0.856 at ff_hot, a spread of 13%, because
the longer device sits in another model bin. Two fingers in series gave
0.869, 0.844 and 0.869. Every DAC device is now a finger of L = 4 um, a main
unit being four fingers and a replica unit three, so the ratio is 3/4 by
construction: 0.7638, 0.7629 and 0.7640 at code 0, and 0.7546, 0.7540 and
0.7550 at code 63 (benches/replica_headroom.sp, schematic). The residue with
the code is the half unit that makes the search round.

2.7 Replica cascodes at ss_cold
-------------------------------
With the three-finger replica units the replica cascodes kept only 22 to
47 mV of Vds - Vdsat at ss_cold and code 63, with the ramp at 0.4 V. The
cascode-line diode MPC is now W/L 32/8, which raises vdc at ss_cold from
0.245 to 0.361 V, and the smallest replica margin there is 123 mV (replica
bench, rows replica_headroom and replica_headroom_low).

2.8 Output kicked at ready when unused units stop
-------------------------------------------------
Once the code is held, the units of every bit that is off are switched off
instead of feeding the dump. Their gate charge kicked vdc by +174 mV and vdp
by +12 mV, which took 1.5 to 1.9 us to recover, and the output was still
1.1% off at ready (late_settle_us 0.24 us at tt and 1.02 us at ff_hot in the
wake bench). Asserting boost during the settling phase was tried and not
kept, because the boost diode sits 6 mV below the line on vdp and 48 mV on
vdc, so ending the boost kicked the output by 7.6%. Both line diodes and
their sinks now run at four times IX0, which holds the lines stiff enough
that late_settle_us is 0 at tt, ss_cold and ff_hot. It costs about 9 uW at
tt.

2.9 Fingers a unit in the output leaf
-------------------------------------
The switched output is one leaf for the twelve main outputs and the
replica, which differ only in the fingers a unit (six and five). xschem
writes no parameters on the .subckt line of a schematic netlisted on its
own, so ngspice first stopped on fingers as an undefined parameter. The
leaf now carries `.param fingers=6` in its netlist code, which an instance
parameter overrides in ngspice, and
spice/lact_dac.spice sets fingers on every instance. The netlist test
evaluates the widths at both values. cal, wake and replica at tt gave the
same figures as the scripted schematic (`signoff sim` with `--samples 0`,
schematic).

2.10 Output still moving at ready at ss_hot
-------------------------------------------
With the integrators drawn and extracted, the wake bench found the output
outside its 1% band for 0.24 us after ready at ss_hot (code 33) and 0.05 us
at ff_hot (code 21). Notes 2.8 and 7.5 record three earlier changes to the
DAC lines: a boost during settling, which moved the kick to the end of the
boost, and line diodes at four and then eight times IX0, which cost power
and, with the heavier lines, still left the kick at ss_hot. The controller
now holds ready for eight cycles after the final code instead of six, so
ready rises 52.5 us after en. The wake bench then gives late_settle_us of 0
at the five corners and settle_us of 52.5 us against the 60 us row. This departs from
the six settling cycles of the LACT architecture, section 4.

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

3.5 Nodes left floating in power-down
-------------------------------------
After a calibration and a sleep with the DC input still applied, the first
wake bench with the integrator discharge switches drew 125 nA at tt 28 us
into the sleep, 45 nA in each integrator. The DAC outputs feed the
integrators' diode gates and floated, so each loop kept conducting through
the discharge switches with a 1/t decay. Each DAC output now has an
nfet_01v8 pull-down (W/L 0.42/0.5) gated by the inverted en, and the replica
output, which had floated up to 2.05 V, is pulled to vdd. The preamplifier's
four-device bleed stack had inner nodes at 2.09 V and is now one device (W/L
4/15.5), which moved its gain from 8.87 to 8.92 and its bandwidth from 7.33
to 7.29 MHz at tt (block deck, not rerun at the other corners). The sleep
figure was 19.0 nA at tt after this fix and is 19.9 nA on the present
revision (wake bench, schematic with drawn caps and reference).

3.6 DAC lines pulled up slowly in power-down
--------------------------------------------
The DAC's fixed line vdp carries about 200 pF of gate (the line diode, the
twelve outputs and the boost diode), where the pull-up MPRO (W/L 2/0.5) had
been sized for 50 pF. A block deck of lact_dac at code 32 with en falling
(run outside the project, not kept) gave vdp within 10 mV of vdd 1.48 us
after en at tt and 2.33 us at ss_cold, against the 1 us that the plan's
calibration sequence gives for every gate line. MPRO and MPCO are now W/L
6/0.5, and the same deck gives 0.50 us at tt and 0.79 us at ss_cold.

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

7. Class-AB integrators
=======================

7.1 Noise of the class-A input
------------------------------
Each loop device adds shot noise that reaches the input with a gain of about
(Iin + IA) / IA, because the input diode carried the class-A bias as well as
IA. With Ik = 1.6 uA and IA = 1.2 uA the loop devices of the first
integrator alone came to about 190 uV, and cal gave 487 uV rms at tt. In a
first attempt each RGC took 1 uA (Isub) out of its output ahead of the
integrator, which brought the noise to 416 uV at tt. The input stage is now
class AB: a split (lact_split) turns the two RGC currents into two positive
currents with a small idle value, IA is taken back out of each input diode,
and the second integrator takes the first one's output currents through
pfet_01v8 mirrors. At the first trial, with the idle current of the
first integrator's outputs near 0.3 uA, cal gave 177 uV at tt.

7.2 THD against the idle current
--------------------------------
At an idle current of 0.33 uA in the first integrator's outputs THD was
-30 dBc at code 32, because the loops sit in moderate inversion (gm/Id of
24 to 27 against 33 in weak inversion) and the class-AB nodes are slow at
low current. Doubling the idle current gave -38.5 dBc and 214 uV, and
tripling it -41.4 dBc and 256 uV. Doubling the loop device widths made THD
worse (-26.7 dBc) and was not kept. The split's idle current was set near
0.8 uA, which gives 0.5 uA in the first integrator's outputs.

7.3 Bias sink noise
-------------------
With the class-AB input, most of the remaining noise came from the
integrators' IA, IB and IX sinks. Each sink and its diode are now
degenerated by about 180 kOhm of res_high_po (0.15 V at IX), which brought
the noise at tt to 203 uV with the split's idle current from nbias. Halving
the resistors gave 207.5 uV and a gain of +0.80 dB at tt, and was not kept.
Degenerating the output mirror did not lower the noise and was reverted.

7.4 Cutoff tracking over the corners
------------------------------------
With the class-AB integrators the calibrated cutoff no longer follows the
replica over the corners. At tt the cutoff rose only from 152 to 229 and
275 kHz for codes 0, 32 and 63, while IX rose from 0.46 to 0.93 and
1.37 uA (exactly in proportion to the code), because the idle current adds
to the pole and did not scale with IX. With the split's idle current from
nbias and the replica at 3/4, cal gave 193 to 255 kHz over the corners
(ff_cold 255 kHz, code 11). The replica trimmed by length (L = 4.55 um)
gave 173 to 259 kHz. The split's idle current is now a copy of the first
integrator's IX sink, so the idle currents follow IX, which gave 195 to
244 kHz before centring. A smaller idle current tracks better (IX/4 gave
-7% at ss_hot and +9% at ff_cold against tt) but THD fell to -24 dBc.
Wider loop units (W = 120 um) tracked ff_cold within 2% but not ss_hot
(-11%), and would need the reference redrawn with the same unit.

After centring (note 7.5) cal gives 183.3 kHz at ss_hot and 223.3 kHz at
ff_cold, so the cutoff row is still missed at two corners. The crossings
(section 9) show that the residual follows the capacitor corner rather
than the transistors: ss with resistors and capacitors low gives 223.9 kHz
and ff with them high 183.4 kHz. At tt, resistors high with capacitors low
give 213.8 kHz and resistors low with capacitors high 188.4 kHz (full
calibrations from the cal bench's own steps, not kept as runs). The RGC's
loop crosses unity at 186 to 279 kHz, beside fc, so its input impedance
shapes the response: at code 19 and tt the cutoff moves by -3.6% and +3.7%
for the Miller capacitor 20% larger and smaller, and that capacitor is MIM.
A faster RGC (tail current doubled to 1 uA, Miller capacitor 1.4 pF, loop
unity near 500 kHz, phase margin 51 to 66 degrees) did not narrow the
spread (201.5 to 242.6 kHz, with peaking at ff_hot) and was not kept. The
row stays open with these four recorded attempts; the next step is an RGC
whose loop is well above fc and well damped, or a replica that sees the
RGC's roll-off.

7.5 Centring at typical
-----------------------
With the idle current following IX, tt calibrated to code 25 and 215 kHz.
The DAC's main unit is now six fingers and the replica unit five, a copy
ratio of 5/6, which puts tt at code 19 and 201 kHz. IX0 was lowered from
1.2 to 0.84 uA with the class-AB pole per microampere, and the calibrated
codes span 6 (ff_cold) to 33 (ss_hot), inside the DAC's range. The larger DAC gate
area slowed the lines after the boost, so the first ramp's copy current
rose from 0.48 to 0.77 uA and ramp_err_pct reached 13.8%. Running both
line diodes at eight times IX0 instead of four brings it to 0.24% at tt.
The heavier lines also recover more slowly from the kick of note 2.8, and
the output at ss_hot (code 33) now settles 0.13 us after ready, so the
settled_at_ready row is open again at that corner.

7.6 Cutoff budget
-----------------
The calibrated cutoff is designed to within 5% of 200 kHz at every corner,
which leaves 3% of the 8% limit to mismatch. The budget below keeps the
terms of the plan, with the reference's slope term at 2%, beside what the
runs of this revision show.

.. list-table::
   :header-rows: 1

   * - source
     - budget
     - seen
   * - half an LSB at the lowest used code
     - 1.3%
     - code 6 at ff_cold, half an LSB is 1.3% of IX (computed, not simulated);
       the code is rounded down, which costs 0.5 to 3.4% (model, note 11.1)
   * - load pole over corners and temperature (not calibrated)
     - -1.8% to +1.6%
     - -1.3% to +2.0% with the output mirror (model, note 11.2)
   * - RGC input impedance in the passband (not calibrated)
     - 1.0%
     - 3.7% for a 20% change of the RGC's MIM Miller capacitor (note 7.4);
       -2.8% to +4.3% for the input path (model, note 11.2)
   * - slope of the reference against the loops
     - 2.0%
     - -1.8% to +3.3% (model, note 11.2)
   * - charging-gate lift against the MIM (not in the plan)
     - none
     - -6.5% to +12.1% (model, note 11.3)
   * - replica current and vref during the ramps
     - 0.5%
     - 0.46% at ff_hot (ramp_err_pct)
   * - copy and capacitor ratios, parasitics
     - 1.0%
     - replica ratio 5/6 within 0.1% over the corners; drawn array 0.3% low
   * - total at the corners
     - 5% design target
     - -9.2% at ss_hot and +11.6% at ff_cold against 200 kHz with the drawn
       integrator (cal, note 11.1)

The corner total exceeds the budget because of the terms that the
calibration does not see, so the row is open (notes 7.4 and 11).

7.7 Output cascode headroom at ss_cold
--------------------------------------
The output cascodes MK of both integrators keep -4 to 12 mV of Vds - Vdsat
at ss_cold, and the split's idle sink, a copy of the degenerated IX sink,
-33 mV, against the 50 mV of the headroom budget. A narrower MK (W = 3 or
4 um) restored the margin but moved the cutoff at tt to 162.8 kHz for a
reason that was not found, and it breaks the rule that every loop unit is
one W and L, so it was reverted. Wider pfet_01v8 mirrors (W = 10 and 20 um
at L = 2 um) left the int1 cascode at 0.2 and 25 mV and were not kept. The
DC gain still holds at ss_cold (+0.29 dB); the margins stand open in
signoff/pending.

7.8 THD drive from typed constants
----------------------------------
The THD bench set its drive from IX0 (32 + code)/64 and a nominal 101 kOhm
input path, both typed into the bench. The DAC's outputs carry about 11%
more than that at tt (0.743 against 0.669 uA at code 19), and the input path
runs from 84 to 118 kOhm over the corners, so the drive was 11% low at tt,
7% high at ff_cold and 23% low at ss_hot, which flattered THD at tt and the
slow corners. The bench now reads IX from the first integrator's IX diode
and the input path's conductance from two operating points at the calibrated
code, and sets the peak current in each resistor to half of IX. THD at the
corners moved from -44.1 to -37.9 dBc to -40.3 to -38.8 dBc (cal at the five
corners, same circuit), so THD is now also missed at ss_cold and ff_hot.

8. Layout
=========

8.1 Wiring capacitance over the MIM plates
------------------------------------------
The first drawn array ran metal4 over the whole metal3 bottom plate of every
unit. Magic's extraction counts that overlap as wiring, about 0.58 pF on
each integrator node (4.2 pF in all, 7% of the array), although the top
plate screens it in silicon, and the cal bench at tt moved from code 33 to
37 with the cutoff before calibration 4% low. Each unit now has a 4 x 4 um
top-plate contact, and the bottom plate is one strip a row joined at the
left, so no wiring channel has a plate under it. The extraction gives
1.5 pF of wiring, and the cal bench at tt gives code 34 and 194.1 kHz
(190.5 kHz at code 32) against the schematic's code 33 and 194.4 kHz. These
figures come from `signoff sim signoff/lact.toml cal --corner tt` with the
extracted lact_caps and lact_reference, on the signal path before the
class-AB split. The replica ratio comes out 0.3% low on the drawn array
(0.7475 to 0.7480 over the corners), because the integrator groups have five
trunks for eight units and the replica three for six.

8.2 Drawn reference slow to wake
--------------------------------
With the reference drawn, the isolated p-wells of the three follower groups
and of vref hold about 0.43 pF each to their deep n-wells at vdd, against
8 fF of schematic estimate. In the reference bench vref came within 0.1% of
its final value 13.8 us after pd fell (9.4 us on the schematic), with a
ring of 1.25 us period, and in the whole circuit vref spanned 281.6 to
334.5 mV during the first ramp at tt. A switched mirror rail with its gates
pulled to vss in power-down woke the reference in 6.4 to 7.8 us, but its
kick disturbed the replica copy through nbias and raised ramp_err_pct to
0.33% at tt and 0.49% at ff_hot, so it was reverted. Two pF on the follower
gates damped the ring without shortening the wake (12.1 us), and extra feed
current into the gate nodes overshot (16 to 19 us). The x clamp now takes
8 uA from pbias (its shunt widened to W = 10 um to hold x at its old level),
and each group's deep n-well is tied to its own gate net, so the well
charge sits across the follower instead of loading its source. The drawn
cell settles in 7.7 to 9.0 us over the corners (row vref_wake, at most
10 us, in the reference's own configuration), and ramp_err_pct in the whole
circuit was 0.03% at tt and 0.19% at ff_hot on the signal path of that
time. The reference is off after ready, so the clamp current does not
count in the enabled power.

8.3 Integrator nets coupled on their tracks
-------------------------------------------
In the first drawn lact_integrator, cp and cn ran on neighbouring tracks
and buses and coupled by 34 fF, which adds to the differential capacitance
that the replica does not see. The p nets and the n nets now take their
tracks and buses in the same sequence from opposite ends, and they couple by
11 fF.

8.4 Integrators extracted
-------------------------
With the integrators simulated from their extraction (cal and wake at tt,
`--samples 0`, against the schematic integrators with estimated loads) the
code stayed at 19, the cutoff fell from 201.16 to 199.02 kHz, the DC gain
from +0.33 to +0.20 dB and the power-down current after a sleep rose from
19.9 to 23.2 nA. Each bar of a folded res_high_po has its own heads, four in
the IB diode's resistor and two in each IA + IB sink's, which raises the
sinks' current by 0.4% and IB' by 0.8%, so each integrator loses 0.066 dB.
With the schematic's estimated loads on the extracted devices the same
response deck gives 200.8 kHz, so 1.8 kHz of the cutoff's shift comes from
the extracted capacitance, which sits on the loop nodes in other shares
than the estimates (vdl 0.27 pF against 0.41 pF). The power-down current is
still falling in its window (26.4 nA from 20 to 22 us after the sleep,
20.6 nA from 28 to 30 us), most likely from the p-wells discharging through
their junctions to the deep n-well at vdd. The gain and the cutoff were not
retuned, because both rows keep their margins at tt.

9. Crossings
============

`make crossings` runs the rgc, wake and cal benches once at four corners
that the specification's ranges allow beyond the sign-off set, and the
comparator's offset with five mismatch samples. It is kept out of CI
because it takes about ten minutes. The corners are ss at 1.98 V and
-40 C with resistors and capacitors high (ss_cold_hv), ff at 1.62 V and
85 C with them low (ff_hot_lv), ss at 1.62 V and -40 C with them low
(ss_rc_low) and ff at 1.98 V and 85 C with them high (ff_rc_high). The
figures below are from that target on the revision of section 7.5, with the
drawn lact_caps and lact_reference extracted and every other cell from its
schematic. The THD line is from a second run of the cal bench alone at the
four crossings, after the drive was corrected (note 7.8).

.. list-table::
   :header-rows: 1

   * - figure (row)
     - ss_cold_hv
     - ff_hot_lv
     - ss_rc_low
     - ff_rc_high
   * - calibrated code
     - 14
     - 22
     - 5
     - 35
   * - cutoff, kHz (184 to 216)
     - 192.6
     - 210.1
     - 223.9, missed
     - 183.4, missed
   * - DC gain, dB (-1 to +1)
     - +0.52
     - -0.11
     - +0.45
     - -0.82
   * - THD, dBc (at most -40), drive of note 7.8
     - -39.8, missed
     - -39.7, missed
     - -38.0, missed
     - -42.7
   * - ramp error, % (at most 0.5)
     - 0.07
     - 0.33
     - 0.16
     - 0.25
   * - enabled power, uW (90 at tt)
     - 92.2
     - 76.7
     - 70.6
     - 104.0
   * - power-down, nA (50 at tt)
     - 16.9
     - 390.3
     - 9.9
     - 760.3
   * - settled at ready, us late (0)
     - 0
     - 0
     - 0
     - 0.64, missed
   * - second wake, code change (0)
     - 0
     - 0
     - 0
     - 0
   * - RGC loop gain, dB (at least 40)
     - 48.6
     - 47.0
     - 49.6
     - 46.4
   * - RGC phase margin, deg (at least 45)
     - 75.8
     - 65.5
     - 68.0
     - 70.8
   * - comparator trip sigma/mean, 5 samples (1.5%)
     - met
     - met
     - 0.76%
     - met

Enabled power, power-down and noise are specified at tt only; the hot
corners' power-down figures are leakage, already there from cold. The
cutoff and THD misses are those of notes 7.2 and 7.4 and stand in
signoff/pending. The output at ff_rc_high settled 0.64 us after ready, at
code 35. With ready eight cycles after the final code (note 2.10) the wake
bench at that crossing (`signoff sim sweeps/crossings.toml wake --corner
ff_rc_high`, extracted integrators) gives late_settle_us of 0 and
settle_us of 52.5 us; the other crossings were not rerun.

10. Verilog-A model
===================

The model (model/lact.va) takes its parameters from block decks that
benches/model.py runs at each corner, calibrates with the controller image
through d_cosim, and is compared with lact_core at the model's own code.
The figures below are from `signoff sim signoff/lact.toml model` at the
corner named, schematic with the drawn lact_caps and lact_reference, and
from note 10.4 on with the drawn lact_integrator as well.

10.1 Cutoff 20% low from a lost derivative
------------------------------------------
The first model gave 158.3 kHz at tt against 198.6 kHz for the transistors
at the same code (18), while the product of the block responses that it
carries gave 196.8 kHz. Internal nodes probed in the same .ac showed that
the split's outputs, written as contributions weighted by 1e-6, followed
the zeroth and second-order terms of the input section's output but not
its first-order term. The split's outputs now sit on nodes of their own
without the weight, and the model then gave 196.75 kHz.

10.2 Model calibrated three codes low
-------------------------------------
With the replica capacitance taken from the drawn lact_caps alone (7.63 pF
at tt) the model calibrated to code 16 against the transistors' 19. The
ramp node also carries the preamplifier's input pair and the replica's
switches. The bench now measures the ramp node through the comparator deck
(7.94 pF at tt), and the model calibrates to code 18.

10.3 Mirror response unstable at ss_cold
----------------------------------------
Fitted with one zero over two poles, the first integrator's output mirror
gave a pole in the right half-plane at ss_cold, where its response dips to
0.27 of its DC value near 1 MHz. Two zeros over two poles hold the mirror
within 2% up to 1 MHz at tt, ss_cold, ss_hot and ff_cold, and the mirror
sections now use that form.


10.4 Comparator offset read through the ramp feed
-------------------------------------------------
The comparator deck held the ramp node behind 10 MOhm and bisected on the
source's voltage, so the model took offsets of 3.6 mV at ss_hot and
10.1 mV at ff_hot, and 0.0 mV at tt and the cold corners. With the source
at the trip found at ff_hot the ramp node sat within 0.01 mV of vref, and
1.0 nA flowed through the feed (0.03 nA with the node at half of vref). The
offset was the drop of the ramp node's leakage across the feed, not a shift
of the comparator. The deck now reads the ramp node itself at the trip, and
the offset is below 0.01 mV at every corner. The model at ff_hot moved
from code 23 to code 21, which is the code that the transistors' own
calibration finds there (section 11). In the circuit the same leakage
takes at most about 0.15% of the copy current near the end of a ramp, a
term that the model leaves out.

10.5 Mirror fits on the extracted integrators
---------------------------------------------
Once the integrators were simulated from their extraction, the two-zero,
two-pole mirror fit up to 1 MHz failed at tt (a pole in the right
half-plane near 500 MHz) and at ss_cold (4.4% off at 1.19 MHz), and no one
order held at every corner up to 1 MHz or 2 MHz. The mirror response is
flat to a few MHz at four corners, where the higher orders are
ill-conditioned, and notches near 1 MHz at ss_cold. The bench now takes the
lowest of one zero over one pole, one over two and two over two that holds
within 3% up to 600 kHz (three times fc), and the model carries the lower
orders with zero coefficients. With the comparator read of 10.4 it agrees
within 1.03 to 1.37% at the five corners (`signoff sim signoff/lact.toml
model`, extracted integrators, capacitors and reference).

10.6 Model calibrated one code below the transistors
----------------------------------------------------
With the comparator read of 10.4 the model took codes 18, 14 and 6 at tt,
ss_cold and ff_cold, where the cal bench takes 19, 15 and 7, while the
replica's charge over each ramp and vref at each fire matched the model's
within 0.06% and 0.15% (cal bench waveforms). The model's trip fell at
codes 18.97, 14.89 and 6.82, so the transistors' ramp ended about 0.4% lower
than the model's. The ramp node's capacitance had been taken at vref/2 only,
and it falls from 8.17 pF near 0 V to 7.80 pF near vref at tt, because the
junctions and the preamplifier's gate load it more low on the ramp. The
bench now takes the mean over five levels from 0 to vref, which is the
charge over the voltage of a ramp that ends at vref (7.96 against
7.94 pF at tt), and the model's code equals the cal bench's at the five
corners (`signoff sim signoff/lact.toml model`).

10.7 Output stage carried with a typed share
--------------------------------------------
The model split each side's output copy half and half between its pin and
the sink mirror, which fixes the transimpedance's zero at half the mirror's
time constant, and the bench kept only the fitted zero and the sum of the
two time constants. The fitted product came out 10 to 13% above that form's.
The bench now takes the mirror's and the output node's time constants from
the two fitted poles and the mirror's share from the zero (0.578 to 0.580
over the corners), and the model carries that share. The model's error
against the transistors fell from 1.03 to 1.37% to 0.61 to 1.02%.

10.8 Mismatch samples of the model are not one die
--------------------------------------------------
Every deck of a sample runs with the same seed, but the draws follow the
order of the instances, so the DAC, capacitor, comparator and stage decks
of one sample, and the cal bench's run of the same sample number, each draw
another die (vref 0.3185 V in the cal bench against 0.3148 V in the model
bench at sample 7). The model's 30 samples therefore give the spread of the
calibrated cutoff over independent draws of each block, not a comparison
with the transistor samples of the same number.

11. Cutoff spread after calibration
===================================

The calibration sets IX so that the replica's ramp reaches 4 ln8 nVT in
four clock periods, which holds IX/(C nVT) at ln8 Crep/(k C T). The filter's
cutoff also depends on terms that the replica does not see, and these carry
the spread over the corners. This section separates them with the model,
traces the largest to devices, and records why no fix was made. Its model
figures come from the model before notes 10.6 and 10.7, which moved the
model's calibrated cutoff by under 2%, and the shares were not rerun since. Every model
figure uses parameters from block decks at the corner, and every transistor
figure uses the schematic blocks with lact_caps, lact_reference and
lact_integrator simulated from their extraction.

11.1 Cutoff at the corners
--------------------------
The table gives the calibrated cutoff of the transistors
(`signoff sim signoff/lact.toml cal --corner CORNER --samples 0`), of the
model (`signoff sim signoff/lact.toml model`, with the transistors at the
model's code beside it), and of the model between codes (`make model-swap`).

.. list-table::
   :header-rows: 1

   * - corner
     - transistors, code and kHz
     - model, code and kHz
     - transistors at the model's code, kHz
     - model between codes, code and kHz
   * - tt
     - 19, 199.0
     - 18, 194.3
     - 196.3
     - 18.97, 199.7
   * - ss_cold
     - 15, 189.6
     - 14, 185.2
     - 187.2
     - 14.89, 189.7
   * - ss_hot
     - 33, 181.7
     - 33, 180.0
     - 181.7
     - 33.29, 180.9
   * - ff_cold
     - 7, 223.1
     - 6, 216.1
     - 218.7
     - 6.82, 223.7
   * - ff_hot
     - 21, 211.0
     - 21, 208.0
     - 211.0
     - 21.73, 212.0

The controller keeps a bit while the ramp stays below the trip, so the code
is the exact trip code rounded down. The last column finds that fraction
from the model's ramp (the replica current at which the ramp ends at
4 ln8 nVT plus the offset after 4 us) and holds every DAC output at its
value interpolated between the two codes. The code that the model's
controller found was that fraction rounded down in every run of the
attribution. Rounding down costs 0.5% (ss_hot) to 3.4% (ff_cold) of
cutoff, so the shares below are read between codes, where a group's share
is not lost in a code step. The transistors' calibrated cutoffs lie within
0.5% of the model between codes at every corner. The model calibrates one
code below the transistors at tt, ss_cold and ff_cold, and its cutoff at a
given code is 0.9 to 1.4% low, and the two largely offset each other.

11.2 Attribution
----------------
`make model-swap` calibrates the model at each corner with one group of
parameters set to its tt value, and then tt with that group set to the
corner's value. The share of a group is the change of the cutoff between
codes that the corner's values make, over the tt cutoff (199.7 kHz). The
table gives the first figure of each swap with the second in parentheses.

.. list-table::
   :header-rows: 1

   * - group, %
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - total, model between codes
     - -5.0
     - -9.4
     - +12.0
     - +6.2
   * - integrator responses (drive, mirrors, loop constant)
     - -2.8 (-3.2)
     - -6.5 (-7.1)
     - +11.9 (+11.3)
     - +4.2 (+4.2)
   * - of which charging-gate drive
     - +7.0 (+8.5)
     - -6.5 (-7.1)
     - +12.1 (+11.5)
     - +4.4 (+4.4)
   * - of which output mirrors
     - -11.5 (-10.1)
     - -0.0 (-0.0)
     - -0.3 (-0.2)
     - -0.2 (-0.2)
   * - input path (resistor, RGC, split)
     - +0.9 (+1.3)
     - -2.8 (-3.3)
     - +4.3 (+3.4)
     - -1.2 (-0.7)
   * - every capacitance
     - -0.2 (-0.3)
     - +2.1 (+2.7)
     - -7.7 (-5.9)
     - -1.3 (-1.4)
   * - of which MIM of the integrators and the replica
     - +2.4 (+2.4)
     - +1.9 (+2.4)
     - -4.1 (-2.9)
     - -2.7 (-2.9)
   * - of which integrator node beside the MIM
     - -0.5 (-0.7)
     - -0.9 (-1.3)
     - -0.6 (-0.5)
     - -0.3 (-0.3)
   * - of which ramp node beside the MIM
     - -1.7 (-2.3)
     - +1.1 (+1.6)
     - -3.3 (-2.4)
     - +1.9 (+1.6)
   * - nVT of the reference and the loops
     - -1.8 (-2.2)
     - -0.5 (-0.6)
     - +1.9 (+1.5)
     - +3.3 (+3.0)
   * - output stage and load
     - -0.8 (-1.0)
     - -1.3 (-1.7)
     - +2.0 (+1.5)
     - +1.1 (+1.0)
   * - DAC outputs and copy ratio
     - +0.0
     - +0.0
     - -0.1
     - +0.0
   * - comparator offset
     - 0.0
     - 0.0
     - 0.0
     - 0.0

The seven main groups add up to -4.7, -9.0, +12.4 and +6.2%, within 0.5%
of the totals, so they hardly interact. The integrators' responses carry
the largest share at ss_hot and ff_cold, the two corners that miss the row,
and their sign follows the capacitor corner. Every capacitance together
pulls the other way at those corners, because the integrator nodes hold
2.4 pF beside 9.0 to 11.4 pF of MIM and the ramp node only 0.2 to 0.4 pF
beside 6.8 to 8.6 pF, so Crep/C rises with the MIM. The ramp node's own
part grows from 0.18 pF cold to 0.40 pF hot, which was not traced to
devices. The nVT ratio moves with the
process (0.869 at ss_cold to 0.899 at ff_hot), the input path with the
RGC's MIM Miller capacitor and its speed, and the output stage with the
res_high_po corner of the 100 kOhm load resistor into the fixed 2 pF. The
comparator's offset is below 0.01 mV at every corner (note 10.4), and the
DAC's copy ratio holds.

The fitted sections stay those measured at the corner's own code when a
swap moves the code, and the shares are model figures. At ss_cold the drive
and mirror of the second integrator share the notch of note 10.5, so only
their sum of -2.8% is read there.

11.3 Charging-gate peaking
--------------------------
The charging device of each integrator side (drain vdl, gate iagp, source
and body cp) couples the capacitor node into its own gate through its
gate-source and gate-body capacitance. The gate sits behind the gate diode,
whose impedance is about nVT/IAg, so near fc the node's swing returns to
the gate and lifts the drive. The lift goes as the coupling over the
node's capacitance, divided by gm nVT1/Id of the gate diode. That product
stays within 1.070 to 1.092 at every corner, so the lift follows the
capacitance ratio alone. The coupling is gate oxide, which moves by about
7% over the corners, while the node's capacitance is mostly MIM, so
the ratio runs high at the ff corners (capacitors low) and low at the ss
corners. The replica compares MIM with MIM and does not see it. The table
gives the first integrator's charging device at the model's code and the
magnitude of each integrator's fitted drive and mirror at 200 kHz, from the
same `make model-swap` runs.

.. list-table::
   :header-rows: 1

   * - corner
     - node capacitance, pF
     - coupling, pF
     - coupling over node
     - drive and mirror at 200 kHz, first and second
     - drive share, %
   * - tt
     - 12.57
     - 0.713
     - 5.67%
     - 1.201, 1.171
     - 0
   * - ss_cold
     - 13.87
     - 0.745
     - 5.37%
     - 1.195, 1.149
     - -2.8 with the mirrors
   * - ss_hot
     - 13.90
     - 0.705
     - 5.07%
     - 1.169, 1.145
     - -6.5
   * - ff_cold
     - 11.44
     - 0.736
     - 6.43%
     - 1.246, 1.208
     - +12.1
   * - ff_hot
     - 11.41
     - 0.696
     - 6.09%
     - 1.218, 1.185
     - +4.4

The order of the coupling ratio is the order of the shares at every corner.
The crossings of section 9 agree, with 223.9 kHz for ss transistors with the
capacitors low and 183.4 kHz for ff transistors with them high (schematic
integrators).

11.4 Why no fix was made
------------------------
The lift comes from the charging device itself, which is one loop unit of
the drawn lact_integrator, the same W and L as the reference's pairs. It can
be made smaller only by more capacitance on the node that is not MIM, or by
a faster gate, and both need more current to hold 200 kHz. With ideal
capacitors of 1.25 pF and 2 pF on each of the four integrator nodes (the
model bench with the capacitors added to its decks and to lact_core, not
kept), the transistors at the unchanged codes gave the figures below.

.. list-table::
   :header-rows: 1

   * - extra capacitance on each node
     - tt, kHz
     - ss_hot over tt
     - ff_cold over tt
   * - none
     - 196.3
     - 0.925
     - 1.114
   * - 1.25 pF
     - 173.8
     - 0.950
     - 1.073
   * - 2 pF
     - 162.5
     - 0.962
     - 1.053

Recentred, 1.25 pF would put ss_hot near 190 kHz and ff_cold near 215 kHz,
but IX and every current that follows the code would have to rise by 9 to
13% at tt (the cutoff moves up to 1.4 times as fast as IX there), against
an enabled power of 84.2 uW at tt in the last whole run for the 90 uW
limit. The power at that IX was not simulated. A faster gate diode needs a
larger IAg, and IB with it to hold the loop's gain, at the same cost. A
calibration that measures the integrator itself, or a replica that carries
the charging device's coupling, was not tried. The comparator's offset at
the hot corners (10.1 mV at ff_hot, 2.8% of vref) was the bench's own
(note 10.4), so there is no offset in the circuit to remove.

What was shown is that, in the model, the charging-gate lift and its
capacitance ratio carry the largest share of the spread at both failing
corners, and that a node capacitance outside the MIM narrows the spread
with ideal capacitors. What was not shown is a change within the leaf
cells and the power budget that meets the row, how mismatch adds to the
corner spread, or the figures at the crossings with the drawn integrator.

12. Benches and sign-off configuration
======================================

12.1 Probes lost on the extracted integrators
---------------------------------------------
The extraction numbers its devices afresh, so the cal bench's margin,
idle-current and IX probes (xint1.xmsxd and the like) no longer named a
device once lact_integrator was drawn. The bench now finds each device in
the simulated netlist by its drain, gate, source and model. The first cut
negated the current where the extraction exchanges drain and source, and
the THD drive then stopped on a negative IX. ngspice's id keeps its sign
when the terminals are exchanged (only vds flips), so the sign is no longer
touched.

12.2 Cell lists naming a cell that no longer exists
---------------------------------------------------
The model bench and the THD sweep were written while the DAC was one leaf,
and after the DAC became lact_dac_bias and lact_dac_out their cell lists
still named lact_dac, so signoff stopped with SIGNOFF ERROR before running
them. Both lists now name the two leaves, like the cal bench's.

12.3 Fault copies without the model image
-----------------------------------------
Once the configuration loaded build/model/lact.osdi into every simulation,
the fault entries built only the netlists or the controller image in their
copies, so every simulation there stopped on the missing model image and
neither planted fault was counted as caught. Each fault's build now also
runs `make model` (and `make layout` where its row simulates drawn cells).

13. Cutoff tracking, rounding, THD and supply
==============================================

This section covers the changes that took the calibrated cutoff and THD
into their rows at the five corners. Unless a note says otherwise, its
figures come from `signoff sim signoff/lact.toml cal --corner CORNER
--samples 0` and the wake and rgc benches of the same command, with
lact_caps, lact_reference and lact_integrator simulated from their
extraction and every other cell from its schematic. Block figures from
scratch decks are marked as such and are not kept in the project.

13.1 Charging-gate neutralisers
-------------------------------
The charging device's Cgs + Cgb (0.70 to 0.76 pF over the corners) lifted
each integrator near fc and spread the calibrated cutoff from 181.7 kHz
(ss_hot) to 223.1 kHz (ff_cold). A full-width lvt unit tied from the
charging gate to the far capacitor node coupled 1.25 times the charging
unit at idle at every corner, because its whole channel sits at Vds = 0,
and its coupling swung from 0.78 to 1.00 pF across the THD drive where the
charging unit moved only from 0.71 to 0.74 pF. Each charging gate now
carries a 24 um neutraliser (MNp, MNn), which leaves a net coupling of
180 fF at idle at tt and 125 to 242 fF at the two drive peaks
(`make neutraliser`). The spread between ss_hot and ff_cold fell from 0.814
to 0.959 of each other on the integrator alone, and THD improved by 1.1 to
1.3 dB. With the lift gone, tt calibrated to 174.6 kHz, so the replica was
recentred (note 13.6). A MIM capacitor from each charging gate to its own
node restored a lift that tracks the MIM and centred the cutoff without
recentring (194 to 205 kHz, scratch decks on the schematic integrator), but
it cost 2.4 dB of THD at ff_hot, because the lift passes through the gate
diode's nonlinear impedance, so it was not kept.

13.2 Level-shifted output diode
-------------------------------
The output cascodes MK kept -4 and 12 mV at ss_cold. The pfet_01v8 diode's
gate is now driven from its drain through an lvt unit follower (MFp, MFn),
which raises odp by one Vgs, and MK keeps 404 to 583 mV at ss_cold and
ss_hot. The follower alone made a two-pole loop with the mirror gates that
peaked by 1.32 to 1.39 at 1/8 uA, and more follower current peaked harder
(2.04 at 1/2 uA). A second lvt unit across the follower (MCBp, MCBn), with
the follower at 1/16 uA, brings the peak to 1.08 at 3.1 MHz with the output
mirrors at twice their area (W = 10 um, L = 2 um).

13.3 Integrator sink headroom
-----------------------------
Sinks of W/L 8 and 4 (32/4) with the degeneration cut to 160 um brought
every sink above 72 mV at ss_hot and lowered the noise at tt, but THD at
ff_hot fell from -41.8 to -32.5 dBc (schematic integrator, fixed code).
THD followed the sink's geometry: -40.2 dBc at 16/8, -38.6 at 16/4, -37.5
at 32/8 and -35.4 at 32/4, and 140 um resistors with the original sinks
gave -39.0 dBc at ff_cold. A 5 pF bypass on the ix line did not change it,
and changing the IB group alone had no effect. The most likely cause is the
sinks' output conductance on the log-compressed nodes, which was not traced.
The sinks were left as they were, and their margins at ss_hot stay open in
signoff/pending.

13.4 Input stage loop against the cutoff
----------------------------------------
The RGC's loop crossed unity at 186 to 279 kHz, and its closed-loop input
path fell by 0.38 to 1.06 dB at 200 kHz over the corners, about 1% of
cutoff for every 0.05 dB. Most of the phase lag at fc came from the first
stage's current mirror, whose 3/20 stacked loads put a pole near 240 kHz.
With the mirror loads at 1.5/10 (the same W/L, gates a quarter of the
size), a 10/1 second stage at 1 uA, 150 kOhm of nulling resistance and a
0.5 pF Miller capacitor, the loop crosses at 0.76 to 1.13 MHz with 67 to 83
degrees of phase margin and 58 to 62 dB of gain at 1 kHz, and the input
path stays within 0.03 dB to 200 kHz. The input path's share of the
calibrated cutoff fell from -2.8 to +4.3% to -0.25 to +0.41% (`make
model-swap` on the RGC change with the split's earlier 12/9 mirror). Three
other compensations failed. The Miller capacitor alone gave 43 to 47
degrees at 0.5 pF and 29 to 34 degrees with 1.4 to 1.8 dB of closed-loop
peaking at 0.31 pF. A nulling resistor of 300 kOhm or more showed 85 to 95
degrees of margin while the loop stayed near 0 dB from 1.8 to 3 MHz with a
gain margin near 5 dB and up to 13.7 dB of closed-loop peaking, so the loop
is judged by its closed-loop input path as well as by its phase margin. A
second stage left at 0.5 uA gave 56 degrees at ff_hot.

13.5 Split headroom and matching
--------------------------------
The split's idle sink sat at -36 mV at ss_cold, because vh lies two
pfet_01v8_lvt drops below vdd. The matched split devices are now 24/1.5,
four times the W/L at 2.25 times the area, which lifts vh and leaves the
sink 110 mV. The deeper split diode also raises sn, and with the 12/9 mirror
the p-side copy kept 16 mV at ff_hot, where its error made HD2 -40.6 dBc
and the gain -0.63 dB. A 24/6 mirror keeps 100 mV there (HD2 -64.9 dBc). At
32/1 the headroom grew but the short channel raised HD2 to -47 dBc, and at
16/2 the sink kept 27.6 mV at ss_cold. Twice the split's idle current gave
-43.8 dBc at ff_cold but moved the cutoff there by +16%, the gain to
+0.94 dB and the noise at that corner from 137 to 193 uV, so it was not
kept.

13.6 Search rounded down, and recentring
----------------------------------------
The controller keeps a bit while the ramp stays below the trip, and the
replica's half unit added current, so the code was the exact trip less a
half, rounded down. The replica's fixed group was first made 31 units,
which with the half unit in lact_dac_bias gives 31.5, and `make model-swap`
then found the code within 0.43 LSB of the trip of an exact copy of IX at
every corner (table below, model, revision before the neutralisers were
merged). The series half unit measures 0.58 of a unit, so the code
switches about 0.08 LSB early.

.. list-table::
   :header-rows: 1

   * - corner
     - model's trip, fraction
     - trip of an exact copy
     - code found (model)
     - code minus exact trip
   * - tt
     - 20.83
     - 20.43
     - 20
     - -0.43
   * - ss_cold
     - 17.19
     - 16.77
     - 17
     - +0.23
   * - ss_hot
     - 35.79
     - 35.38
     - 35
     - -0.38
   * - ff_cold
     - 8.28
     - 7.88
     - 8
     - +0.12
   * - ff_hot
     - 23.02
     - 22.61
     - 23
     - +0.39

With the neutralisers, the faster RGC and the rounding together, the
calibrated cutoff came out 184.7 kHz at tt, 175.8 at ss_cold, 181.0 at
ss_hot, 186.8 at ff_cold and 196.1 at ff_hot, so typical had to rise by
about 8%, which needs about 10% more IX (the cutoff now moves about 0.85
times as fast as IX). Main DAC units of seven fingers against the replica's
five (IX 17% higher, fixed group 34) gave 202.8 kHz at tt but took the line
load up, and together with the RGC sinks of note 13.7 on nbias the first
ramp's copy current came out 3.4% (tt) to 10.7% (ss_cold) low. Seven
fingers with the fixed group at 31 gave 210.7 kHz at tt, 223.7 at ff_hot
and 205.3 uV of noise. The replica's fixed group is now 26 units (26.5 with
the half unit), five units short of the main outputs besides the half unit
that makes the search round, which leaves the lines as they were and moves
IX by 8 to 13% over the used codes. The shift is larger at low codes, so
ff_cold rose most, which the spread could carry (note 13.9).

13.7 RGC sink noise and the nbias line
--------------------------------------
The extra IX of the recentring raised the noise at tt to 202.3 uV. The
largest single contributors were the RGC sinks (32.5 and 27.4 uV a device,
0.060 mV together, half of it flicker). Four sink units of W = 25 um,
L = 4 um in series keep the W/L of the two 12.5/4 units and the L = 4 um
bin of the nbias diode at four times the area, and brought the RGC's share
from 86 to 75 uV. On nbias, however, their 800 um2 of gate took charge
that only iref replaces at wake, and the first ramp's copy current came out
1.1% (tt) to 3.6% (ss_cold) low. Three units in series (2.25 times the area)
gave 199.1 uV at tt and 0.60% at ss_cold. A 0.5 MOhm resistor between
nbias and the sink gates spread the same charge into the ramps (2.7 to
10.8%). The sinks now mirror a diode of their own in lact_bias (MNR, fed by
a 1 uA pbias copy MPR), whose noise reaches both sides alike and cancels in
the difference. The noise at tt is 197.0 uV and the ramp error 0.08 to
0.23% over the corners, for 1 uA more supply.

13.8 THD by stage
-----------------
cal prints HD2 and HD3 of the output and HD3 of each integrator's output
copies. At the five corners the nominal THD is HD3 (HD2 -51 to -60 dBc),
and HD3 grows along the chain: -49 to -53 dBc at the first integrator's
copies, -42 to -45 dBc at the second's, and about 1.5 dB more through the
second integrator's pfet mirrors and the output mirror. A static sweep of
one schematic integrator with an ideal class-AB drive (scratch deck) gave
-49.7 dBc at the THD drive, the same as in the circuit, and -75.6 dBc with
the lvt loop devices replaced by ideal exponentials. Widening every lvt
device two or four times or doubling its length moved it by under 0.5 dB,
while the idle current moved it by about 4 dB a doubling (-46.3, -49.7 and
-53.6 dBc at 0.25, 0.5 and 1.0 uA). The third harmonic therefore comes from
the slope of the lvt unit's law changing with current, not from moderate
inversion, and only the ratio of idle to signal current reduces it. A
class-A feed of half the second integrator's IX into each of its inputs
(scratch leaf with a copy of that IX) gave -43.4 dBc at tt and -42.1 dBc at
ff_cold, and a quarter of IX -42.2 and -41.0 dBc, but the noise at tt rose
from 190.0 to 217.7 and 203.4 uV, because the second integrator's loops
carry the extra idle current. Twice the split's idle current gave -41.6 dBc
at tt for 202.6 uV. Neither was kept, and THD stays 2 to 3 dB short of the
-43 dBc design target while meeting the -40 dBc row.

13.9 Supply current over the search
-----------------------------------
The DAC lines' diodes and sinks run at eight times IX0 only while the code
can change. From the final code, a third of vdp's group and half of vdc's
leave the lines, their joins open, their sinks stop and their gates are
pulled to vdd. A first version let the lines drop to a third and joined
the search groups only while pd was low. The search diode then waited at
vdd through the synchroniser cycles and delayed the line by about 2 us, so
the first wake at tt returned code 32, and at ss_hot the output settled
1.3 us after ready. The groups are now active from en rising until pd
rises, and a node that trips about 6 us after en tells the synchroniser
cycles from the final code, because a latch left static operating points
metastable and a version active in power-down drew 81 uA. Each sink is the
same device behind a switch of the same width per sink, so IX moves by
0.006% when the groups leave. The wake bench now prints the mean supply
power over the search and after ready, and on_uw is the larger. At tt the
search draws 128.8 uW and the filter after ready 85.5 uW. The search draws
more than the settled filter because the DAC lines, the units of the bits
that are off, the replica, the reference and the comparator all run, and
an integrator start-up burst in the first search cycles (up to 300 uA,
147 uA over 8 us) adds about 13 uA to the mean. The power row, which takes
the larger figure, is therefore missed (signoff/pending). This is a trade
of the row's definition rather than of the circuit: before this revision
the row took the figure after ready, 84.2 uW at tt, and that figure is
85.49 uW on this revision, inside the 90 uW limit, while the search mean
that the row now takes is 128.78 uW (wake bench at tt, same run).

13.10 Crossings of this revision
--------------------------------
`make crossings` was run once on this revision (rgc, wake and cal at five
crossings, with tt at 1.62 V and -40 C added to the four of section 9, and
the comparator's offset with five samples). The table gives the figures,
misses included.

.. list-table::
   :header-rows: 1

   * - figure (row)
     - ss_cold_hv
     - ff_hot_lv
     - ss_rc_low
     - ff_rc_high
     - tt_cold_lv
   * - calibrated code
     - 21
     - 28
     - 12
     - 42
     - 17
   * - cutoff, kHz (184 to 216)
     - 190.9
     - 212.3
     - 212.2
     - 186.6
     - 196.5
   * - DC gain, dB (-1 to +1)
     - +0.36
     - -0.32
     - +0.30
     - -1.21, missed
     - +0.31
   * - THD, dBc (at most -40)
     - -41.3
     - -41.5
     - -39.7, missed
     - -46.0
     - -40.6
   * - ramp error, % (at most 0.5)
     - 0.18
     - 0.08
     - 0.23
     - 0.07
     - 0.21
   * - settled at ready, us late (0)
     - 0
     - 0
     - 0
     - 0
     - 0

The cutoff holds at every crossing. The DC gain at ff_rc_high (code 42,
-1.21 dB) and THD at ss_rc_low (-39.7 dBc) miss. The gain there follows the
sinks' headroom at the highest codes (note 13.3), and THD the idle-current
limit of note 13.8. Both are recorded here, and neither crossing is a
sign-off corner. The comparator's offset met its row at every crossing.
