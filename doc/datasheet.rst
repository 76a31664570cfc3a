.. ----------------------------------------------------------------------------
.. datasheet.rst   LACT datasheet
.. ----------------------------------------------------------------------------

==============================================================
LACT self-calibrating anti-alias low-pass filter, SKY130
==============================================================

1. Description
==============

LACT is a current-mode, third-order anti-alias low-pass filter for the
sensor inputs of a low-power microcontroller on SKY130. On every wake from
power-down it tunes its cutoff to 200 kHz against the 1 MHz system clock,
and it is calibrated and settled 52.5 us after en rises, so it can be
powered down between conversions.

Each input pin feeds its own 100 kOhm res_high_po resistor into a
regulated-cascode (RGC) virtual ground. The RGC currents pass a class-AB
split into two weak-inversion MOS log-domain lossy integrators in cascade,
built from nfet_01v8_lvt translinear loops with pfet_01v8 mirrors on
cap_mim_m3_1 capacitors. A 6-bit offset-binary current DAC sets the
integrators' IA, IB and IX from one code, so the DC gain stays at 0 dB while
the poles move. The output stage returns the differential output current to
a matched 100 kOhm resistor into the 2 pF ADC input. The cutoff is the -3 dB
point there, including the load's pole near 800 kHz.

The calibration charges a replica MIM capacitor with a copy of IX for four
clock periods and compares the ramp with a reference of four stacked lvt
pairs (4 ln8 nVT). A SystemVerilog successive-approximation controller
searches the code, MSB first, six clock cycles a bit.

.. code-block:: text

    inp ─ 100k ─┐                                                     ┌─ 100k ─ vcm
                RGC ─► split ─► integrator 1 ─► integrator 2 ─► output ┤         outp, outn
    inn ─ 100k ─┘                 ▲ IA IB IX      ▲ IA IB IX          └─ 100k ─ vcm
                                  │               │
    iref ─► bias ─► DAC ──────────┴───────────────┴─► replica copy ─► Crep ramp ─┐
                     ▲                                                           ▼
                     │ code[5:0]          reference 4 ln8 nVT ─► preamp ─► StrongARM latch
    clk, en ─► controller (SAR) ◄────────────────────────────────────────────── cmp
                     │
                     └─► ready, code[5:0]

2. Pins
=======

The IP has the pins below. Logic pins swing from vss to vdd.

=============  ==========  ===================================================
Pin            Direction   Function
=============  ==========  ===================================================
vdd, vss       supply      1.62 to 1.98 V, ground
inp, inn       analog in   filter inputs, each through its own 100 kOhm
outp, outn     analog out  filter outputs, 100 kOhm source into the ADC's 2 pF
vcm            analog out  common-mode reference for the sensor and the ADC
iref           analog in   1 uA reference current, sunk by the IP
clk            logic in    1 MHz system clock
en             logic in    high enables, low powers down (asynchronous)
ready          logic out   calibration finished and output settled
code[5:0]      logic out   calibrated code
=============  ==========  ===================================================

3. Operating conditions
=======================

Every figure of this datasheet was simulated under the conditions below.

=====================================  ======================================
Condition                              Value
=====================================  ======================================
supply                                 1.62 to 1.98 V
temperature                            -40 to 85 C
clock                                  1 MHz, 5 ns edges, through 50 Ohm
reference current                      1 uA into iref
source                                 1 kOhm per side, common mode at vcm
load                                   2 pF on each output
full scale                             100 mV peak per input (1.0 uA)
input common mode                      vcm +/- 20 mV
=====================================  ======================================

The five sign-off corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C,
resistors and capacitors high), ss_hot (1.62 V, 85 C, high), ff_cold
(1.98 V, -40 C, low) and ff_hot (1.98 V, 85 C, low).

4. Electrical characteristics
=============================

The table gives every row of the specification with its limit and its
figure at each corner. The transistor figures come from
`signoff run signoff/lact.toml` on this revision, with the integrators,
the capacitor array and the reference simulated from their extracted
layouts and every other leaf from its schematic with estimated wire loads.
Figures marked (model) come from the Verilog-A model in the same run. A
dash marks a row that the specification gives at typical only. The plots
of this datasheet are drawn by doc/plots.py from the waveforms of the same
run and from `make model-thd`.

.. list-table::
   :header-rows: 1
   :widths: 26 12 9 9 9 9 9 9

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Status
   * - cutoff after calibration, kHz
     - 184 to 216
     - 200.0
     - 191.2
     - 193.7
     - 208.1
     - 211.4
     - met
   * - enable to output settled within 1%, us
     - 60 max
     - 52.51
     - 52.51
     - 52.51
     - 52.51
     - 52.51
     - met
   * - DC gain after calibration, dB
     - -1 to +1
     - +0.21
     - +0.20
     - -0.51
     - +0.57
     - -0.19
     - met
   * - THD at 50 kHz, half-bias peak, dBc
     - -40 max
     - -41.61
     - -40.82
     - -42.01
     - -40.83
     - -41.84
     - met
   * - input-referred noise, 1 Hz to 200 kHz, uV rms (.noise estimate)
     - 200 max
     - 197.0
     - --
     - --
     - --
     - --
     - met
   * - enabled power, larger of the search mean and after ready, uW
     - 90 max
     - 128.8 (85.5 after ready)
     - --
     - --
     - --
     - --
     - missed
   * - power-down supply current, nA
     - 50 max
     - 22.3
     - --
     - --
     - --
     - --
     - met
   * - comparator trip sigma over mean, 30 samples
     - 1.5% max
     - 0.64%
     - --
     - --
     - --
     - --
     - met
   * - RGC loop gain at 1 kHz, dB
     - 40 min
     - 59.8
     - 60.1
     - 58.1
     - 62.0
     - 59.5
     - met
   * - RGC phase margin, deg
     - 45 min
     - 74.5
     - 82.7
     - 76.4
     - 72.2
     - 67.7
     - met
   * - model cutoff against transistors at the model's code, % (model)
     - 3 max
     - 1.79
     - 2.58
     - 2.09
     - 2.15
     - 2.59
     - met
   * - controller bench failures, unknowns after reset
     - 0
     - 0, 0
     - --
     - --
     - --
     - --
     - met
   * - controller flow violations, slack slow and fast, ns
     - 0, 0 min
     - 0, 0.36, 0.19
     - --
     - --
     - --
     - --
     - met
   * - THD at 50 kHz, stretch, dBc
     - -50 max
     - -41.61
     - -40.82
     - -42.01
     - -40.83
     - -41.84
     - missed (stretch)

The noise is an estimate from .noise at the calibrated code, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The controller's rows come from its Icarus benches and from the
OpenROAD flow on sky130hd at its own slow and fast corners with a 5%
derate.

The project holds the cases of its design reviews in rows of its own, as
below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Project row
     - Limit
     - Figure
   * - replica current and vref during the ramps against their settled values
     - 0.5% max
     - 0.03% (ss_cold) to 0.25% (ff_hot)
   * - output settled when ready rises
     - 0 us late
     - 0 at every corner
   * - common-gate current, 120 mV across the input resistor
     - 0.1 uA min
     - 0.17 uA (ff_hot) to 0.61 uA
   * - replica headroom at codes 0 and 63, ramp at 0.4 V
     - 50 mV min
     - 97 mV (ss_cold, code 63)
   * - code of a second wake after a sleep with DC input
     - same code
     - same at every corner
   * - cutoff, 8 transistor mismatch samples at tt
     - 184 to 216 kHz
     - 196.7 to 201.3 kHz
   * - THD, 8 transistor mismatch samples at tt
     - -40 dBc max
     - -41.1 to -37.1 dBc, 5 samples missed
   * - model cutoff after its own calibration at tt (model)
     - 184 to 216 kHz
     - 197.5 kHz

Sections 5 to 11 and the plots were made on the revision before the
charging-gate neutralisers, the faster RGC and the recentred replica, and
have not been redrawn for this revision. Section 4, section 12 and design
notes section 13 give this revision's figures. The output's range before
ready (design review D7) has not been taken from this revision's wake
runs yet.

5. Calibration
==============

The table gives the cutoff at the power-on code (32) and after
calibration at every corner, with the calibrated code, from the cal bench
of the same run (transistors). The model's calibration at each corner is
given beside it, with the transistors' cutoff at the model's code.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 14 12 14 20

   * - Corner
     - Code 32, kHz
     - Code
     - Calibrated, kHz
     - Model code
     - Model, kHz
     - Transistors at model code, kHz
   * - tt
     - 228.9
     - 19
     - 199.0
     - 19
     - 197.5
     - 199.0
   * - ss_cold
     - 222.4
     - 15
     - 189.6
     - 15
     - 188.4
     - 189.6
   * - ss_hot
     - 180.0
     - 33
     - 181.7
     - 33
     - 180.5
     - 181.7
   * - ff_cold
     - 307.6
     - 7
     - 223.1
     - 7
     - 221.4
     - 223.1
   * - ff_hot
     - 234.7
     - 21
     - 211.0
     - 21
     - 208.8
     - 211.0

Calibration narrows the spread from 180.0 to 307.6 kHz to 181.7 to 223.1
kHz, but not to the 184 to 216 kHz of the specification. The remainder is
carried mostly by the integrators' own response: the loop device that
charges each capacitor node couples 0.70 to 0.75 pF of gate capacitance
into its own gate, which lifts the response near the cutoff in proportion
to that capacitance over the MIM capacitance (5.1% at ss_hot to 6.4% at
ff_cold), and the replica does not see it. Design notes section 11 gives
the attribution by the model, group by group. Over the transistor
mismatch run (8 samples at tt) the cutoff after calibration stays within
196.7 to 201.3 kHz, and over the model's mismatch run (30 samples at tt,
stretch row) within 192.2 to 201.3 kHz, with the mismatch of each sample
carried by the DAC, capacitor, reference and comparator decks. Each of
those decks draws its own die, so a model sample is not the transistor
sample of the same number (design notes 10.8). The model lands on the
transistors' code at every corner, and its cutoff lies 0.6 to 1.0% below
theirs at that code. Its block responses are fitted up to 1 MHz (600 kHz
for the integrators' output mirrors), so it gives no figure for the
attenuation above those frequencies.

.. image:: lact_calibration.png

.. image:: lact_response.png

6. Wake sequence
================

en rising starts the sequence below. en falling resets the code to 32,
powers every branch down and pulls every gate line, vref, the comparator
nodes and the integrator capacitor nodes to a rail within 1 us. While en
stays high the code is held, and the cutoff drifts as the die temperature
moves away from that of the last wake. A fall and rise of en retunes it.

==========================================  ======  ==========
Phase                                       Cycles  Cumulative
==========================================  ======  ==========
synchroniser                                2       2
bias lines, boost in the first four         6       8
six bits of six cycles each                 36      44
settling at the final code                  8       52
==========================================  ======  ==========

In each bit the replica ramps in cycles 2 to 5, the latch fires on the
falling edge of cycle 6, and its decision is registered on the next rising
edge. The units of the bits that are off stop when the code is held and
kick the DAC's bias lines, so ready waits eight cycles at the final code,
two more than the plan, and rises 52.51 us after en at every corner (wake
bench, same run). The output is then inside its 1% band at every corner
(design notes 2.10).

.. image:: lact_wake.png

7. THD against frequency
========================

The table gives THD from the model at tt (`make model-thd`, code 19, 75.9 mV peak of
differential drive, which is half of the calibrated IX in each input
resistor). These are model figures, and no row of the specification is
judged on them.

===============  ======  ======  ======  ======  ======  ======
Frequency, kHz   10      20      50      100     150     200
===============  ======  ======  ======  ======  ======  ======
THD, dBc         -106.0  -100.2  -93.4   -90.6   -91.1   -92.9
===============  ======  ======  ======  ======  ======  ======

The model's THD lies about 50 dB below the transistors' -40.1 dBc at 50 kHz.
It carries one exponential law with one effective nVT per integrator, block
responses measured at the idle point, and no p-to-n mismatch inside the
loops, while the transistors run in moderate inversion, their node dynamics
slow as a class-AB side's current falls, and the split and mirrors add
their own second harmonic. The model's THD is therefore not a figure for
the product, and the transistor THD at 50 kHz (section 4) is the one that
counts.

.. image:: lact_thd.png

8. Noise
========

The input-referred noise integrates to 191.1 uV rms from 1 Hz to 200 kHz at
tt, at the calibrated code. The spectrum below is an estimate from .noise
(cal bench, same run), because ngspice has no periodic noise analysis and
the clocked parts are idle after ready.

.. image:: lact_noise.png

9. Common-mode output
=====================

vcm is a follower from iref. The table gives it at each corner, from the
rgc bench of the same run.

=======  =======  =======  =======  =======
tt       ss_cold  ss_hot   ff_cold  ff_hot
=======  =======  =======  =======  =======
0.491 V  0.527 V  0.558 V  0.422 V  0.447 V
=======  =======  =======  =======  =======

10. Power-down
==============

With en low the analog blocks draw the supply currents below, from the
wake bench of the same run. The figure is the larger of the current from a
cold start and 20 to 30 us after en falls following a full calibration
with half full scale at the input.

=======  =======  =======  =======  =======
tt       ss_cold  ss_hot   ff_cold  ff_hot
=======  =======  =======  =======  =======
22.5 nA  14.1 nA  30.2 nA  20.3 nA  763 nA
=======  =======  =======  =======  =======

The specification holds power-down at typical, 27 C. At ff_hot the
subthreshold leakage of the DAC's wide pfet_01v8 sources and of the loop
devices dominates. iref keeps flowing in power-down, through the vcm
resistor and the pbias switch, because it is supplied from outside the IP.
It is not supply current, and the system must switch it off together with
en.

11. Layout
==========

The integrators, the capacitor array and the reference are drawn by one
Magic script (layout/lact_core.tcl). Each has a sign-off configuration of
its own with zero DRC errors in the kit's KLayout deck and in Magic, an LVS
match, and one row simulated on the extraction.

=================  ==========  ===========  ===========================================
Cell               Area, um2   Wiring, fF   Row on the extraction
=================  ==========  ===========  ===========================================
lact_caps          87,509      1,520        replica over integrator capacitance
lact_reference     60,274      5,964        vref, vref to vss after pd, vref wake
lact_integrator    50,070      4,012        DC current gain of one integrator
=================  ==========  ===========  ===========================================

The capacitor array is common-centroid for each integrator side and for
the replica, with a ring of dummy units. The reference places each
one-unit device amid its eight. The integrator places its sixteen loop
units in one row, where the p and n device of each loop position stand
side by side and the pairs alternate between p n and n p, so both halves
have their centroid at the middle of the row. The level stack and its
followers fill a second row above. Both rows lie in one deep n-well tied to
vdd, under an n-well sheet with a hole for each unit, so every unit has its
own p-well tied to its body net and every unit is drawn alike. The p nets
and the n nets take their tracks from opposite ends, which keeps cp and cn
to 11 fF of coupling.

.. image:: lact_caps.png

.. image:: lact_reference.png

.. image:: lact_integrator.png

12. Unmet rows
==============

The rows below are not met, and each stands in signoff/pending with its
figure and reason, from `signoff run signoff/lact.toml` on this revision.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Row
     - Figure
     - Cause, with the design notes that record the attempts
   * - enabled power, larger of the search mean and after ready (90 uW)
     - 128.8 uW over the search at tt, 85.5 uW after ready
     - The search runs the DAC lines, the off units, the replica, the
       reference and the comparator, and an integrator start-up burst adds
       about 13 uA (section 13.9).
   * - THD over 8 mismatch samples at tt (project row)
     - 2 of 8 samples above -40 dBc, worst -38.02 dBc
     - The nominal sits at -41.6 dBc, and only more idle current, paid in
       noise, lowers the third harmonic (sections 13.5 and 13.8).
   * - headroom budget of 50 mV (project item)
     - int2 IX sink -14.1 mV at ss_hot (code 41)
     - Wider or less degenerated sinks cost THD (section 13.3).
   * - enabled supply current, design limit of 45 uA (project item)
     - 47.5 uA at tt after ready
     - The recentring raised IX by about 10% (section 13.6).
   * - THD at 50 kHz, stretch (-50 dBc)
     - -40.82 dBc at ss_cold
     - As the THD rows. A stretch row gates nothing.
   * - THD against frequency from the model (project item)
     - about 50 dB below the transistors
     - The model's loops are ideal exponentials (section 7).
