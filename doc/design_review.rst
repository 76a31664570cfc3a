.. ----------------------------------------------------------------------------
.. design_review.rst   review findings, fixes and the runs that cover them
.. ----------------------------------------------------------------------------

=====================
LACT design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before design by readers who had no part in it. The
table below keeps each finding with its failing case, its severity, the fix
and the test or run that covers it now. A finding whose run does not exist
yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - pfet_01v8 drops of 1.1 to 1.26 V at ss_cold starve the RGC branch and
       any pfet_01v8 diode stacked on an lvt drop.
     - serious
     - Headroom table per device type; lvt PMOS in the RGC and integrator
       output mirrors; pfet_01v8 diodes only in branches of their own.
     - rgc bench prints Vds - Vdsat of eleven devices (sat_*_mv, sat_min_mv);
       cal prints the margins of fourteen integrator, DAC, output and bias
       devices at the calibrated code. Both are read at ss_cold.
   * - R2
     - Reference units in one model bin and loop devices in another move the
       pole by n_ref / n_int (7.7% for 1.17 against 1.09).
     - serious
     - One lvt unit, W = 40 um, L = 4 um, for every reference and loop device,
       ratios by repeated instances.
     - tests/test_netlists.py checks every nfet_01v8_lvt in lact_integrator
       and lact_reference, and that the check trips on a changed width.
       cal at every corner.
   * - R3
     - A decision registered on the edge that fires the latch leaves the
       search one bit stale (targets 12/24/32/45/52 return 32/32/48/48/56).
     - serious
     - Latch fired on the falling edge in the sixth cycle, decision registered
       on the next rising edge, SR hold cleared at wake.
     - tests/logic bench with a comparator model answering 20 ns after fire
       (logic.failures); tests/test_logic.py builds the stale-decision copy
       at test time and requires the bench to fail on it.
   * - R4
     - A code step on a shared gate line is 37% unsettled when the ramp starts
       at ff_cold; the lines slew 1 V at wake.
     - serious
     - Fixed DAC lines with switched units; boost of the DAC lines during the
       bias wait.
     - wake prints ramp_start_err_pct at every corner, and a project goal
       holds it to 0.5%.
   * - R5
     - Truncating search, resistor temperature drift and missing terms put the
       cutoff budget at 9.3%.
     - serious
     - Half replica unit so the search rounds, copy ratio centred at typical,
       signed budget per corner.
     - cal prints code and fc_khz at every corner (rows cutoff_tt, cutoff).
   * - R6
     - Ramp equations off by a factor of four.
     - minor
     - Corrected in the plan.
     - none needed
   * - R7
     - Offset row budgeted at its limit, with the reference current sources
       left out.
     - minor
     - Design target 1.2% counting the current sources.
     - offset bench, 30 fixed-seed samples (row offset).
   * - R8
     - RGC amplifier noise missing from the budget.
     - minor
     - Budget line, amplifier inputs in weak inversion, loads of 100 um2.
     - cal.vn_uv (row noise).
   * - R9
     - Full scale with the common mode 20 mV off puts 1.2 uA in one resistor,
       above Ik = 1.0 uA.
     - minor
     - Ik = 1.6 uA (see case 2 below).
     - rgc prints the common-gate current at +120 mV (i_cg_fs_ua), held
       above 0.1 uA by a project goal.
   * - R10
     - The wake bench could not see a late calibration, and a transient
       fallback of the operating point was silent.
     - minor
     - settle_us is the later of ready and settling, with half full scale in;
       en low for 10 us first; the bridges' undefined level is a rail.
     - wake (row settle); the cal bench fails on a transient fallback.
   * - R11
     - Noise taken at code 32 instead of the calibrated code.
     - minor
     - Noise taken by cal at the calibrated code.
     - cal.vn_uv.
   * - R12
     - A replica copy sigma of 0.5% needs 1,200 to 2,800 um2.
     - minor
     - Budget of 1 to 3%; the cutoff over mismatch is a stretch row.
     - model bench over 30 mismatch samples at tt (stretch row
       cutoff_mismatch), where the DAC deck carries each sample's replica
       copy against IX.
   * - R13
     - Arithmetic of the gain limit and the CI time.
     - minor
     - Corrected in the plan.
     - none needed

2. Cases from the second review
===============================

The cases below were worked through the plan after the first review. Each
one that held is kept here with the fix and its run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A replica current 10% high in the first ramp clears the MSB for a
       typical part with 14% more capacitance, leaving the cutoff 9% low,
       while no corner shows it.
     - The replica current and vref must be within 0.5% of their settled
       values during every ramp, and 0.5% joins the cutoff budget.
     - wake.ramp_start_err_pct with a goal of at most 0.5.
   * - 2
     - 120 mV across the lowest resistor (83.6 kOhm) drives 1.42 uA into the
       virtual ground, more than Ik = 1.25 uA, so the common-gate device
       turns off.
     - Ik = 1.6 uA, which leaves 0.16 uA at 120 mV on 83.6 kOhm.
     - rgc.i_cg_fs_ua at every corner, with a goal of at least 0.1 uA.
   * - 3
     - ready rises with the last code change, six cycles before the output
       has settled, and settle_us still passes.
     - ready rises eight cycles after the final code is applied (52.5 us
       after en), two more than the plan's six, because the DAC lines'
       kick at the held code left the output moving for 0.24 us after a
       six-cycle ready at ss_hot (design notes 2.10).
     - logic bench checks the edge of ready; wake.late_settle_us with a
       goal of 0.
   * - 4
     - A model cutoff 10% low gives fc_err_pct = -10, which passes a lone
       maximum of 3.
     - fc_err_pct is the absolute error in percent.
     - lact_meas.fc_err_pct with tests for a model 10% low and 10% high; the
       model bench itself is not built yet.

3. Findings on the first whole circuit
======================================

The findings below are those of the design review on the first whole
circuit (section 3 of the review). Each is kept with its fix and the run or
test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Noise 416 uV rms at tt, 87% white, because each first-integrator
       input device carried the class-A current plus IA (1.9 uA).
     - serious
     - The first integrator is class AB in fact. A split (lact_split) turns
       the two RGC currents into two positive currents whose idle value is
       a copy of IX, IA is taken back out of each input diode, and every
       bias sink and its diode are degenerated by about 180 kOhm. cal gives
       189.9 uV at tt (design notes 7.1 to 7.3).
     - cal.vn_uv at the calibrated code (row noise).
   * - C2
     - Enabled power 114 uW, with 7.4 uA of the DAC steered to the dump.
     - serious
     - Once the code is held every unit of a bit that is off is switched off
       instead of feeding the dump, and the replica copy stops behind a pd
       switch. The dump carried 0.45 nA after ready at tt (wake bench, on the
       revision before the six-finger DAC units).
     - wake.on_uw with half full scale at the input (row power_on).
   * - C3
     - en falling after a full calibration left 28.7 uA flowing, decaying
       as 1/t, while the bench measured power-down only from the operating
       point.
     - serious
     - en low pulls every DAC output and the integrator capacitor nodes to
       vss, the replica output and the DAC lines to vdd, and the comparator
       nodes and vref to their rails. The wake bench sleeps after a full
       calibration with the DC input applied: 19.9 nA at tt 20 to 30 us
       after en falls, against 6.5 nA cold.
     - wake.pd_na, the larger of the cold figure and the mean over 20 to
       30 us after en falls with the DC input still applied (row
       power_down).
   * - C4
     - 184.5 kHz at a hot, fast crossing with resistors and capacitors high,
       and two of six mismatch samples below 184 kHz; typical centred 3%
       low and a replica trim that depends on the code.
     - serious
     - The replica is five fingers of the main unit's six, a ratio that does
       not depend on the code, and tt is centred at 199.0 kHz (code 19,
       extracted integrators). The cutoff still misses at ss_hot
       (181.7 kHz) and ff_cold (223.1 kHz), because the charging devices'
       gate capacitance lifts the integrators' response by its ratio to the
       MIM, which the replica does not see (design notes 11); both stand in
       signoff/pending.
     - cal at every corner (rows cutoff_tt, cutoff); eight mismatch samples
       at tt (project row cutoff_mismatch_tt); make crossings, recorded in
       the design notes.
   * - C5
     - Integrator mirrors on pfet_01v8_lvt where pfet_01v8 is required.
     - serious
     - Every integrator mirror is pfet_01v8 of W/L 5/2, each output diode in
       a branch of its own above its cascode.
     - tests/test_netlists.py checks every PMOS of lact_integrator.
   * - C6
     - Replica cascodes 0.7 to 15 mV from triode at ss_cold, and in triode
       at code 63; no margin printed for them.
     - minor
     - The replica is built of the main DAC's own L = 4 um fingers, and the
       cascode-line diode MPC is W/L 32/8, which lifts vdc at ss_cold from
       0.245 to 0.361 V. The smallest replica margin at ss_cold is 123 mV at
       code 63 with the ramp at 0.4 V.
     - cal prints their Vds - Vdsat (sat_replica_*) at the trial codes and
       at codes 0 and 63 with the ramp at reset; the replica bench holds them
       to 50 mV with the ramp at 0.4 V (rows replica_headroom and
       replica_headroom_low).
   * - C7
     - vref at -145 mV and a preamplifier output at -162 mV in power-down,
       so a second wake started off and its first ramp drifted by 1.2%.
     - minor
     - vref and every comparator node are pulled to a rail in power-down. On
       the drawn reference vref reaches vss within 0.30 to 0.72 us over the
       corners (row vref_pd of the reference's own configuration), and a
       second wake gives the same code as the first at tt, ss_cold and
       ff_hot.
     - wake wakes a second time after a sleep and prints code_change (project
       row code_repeat); cal.ramp_err_pct (row ramp_start).
   * - C8
     - Isolated p-wells of lvt devices with bodies off vss were missing from
       the schematics.
     - minor
     - Estimated well-junction capacitors (Cwell_*) on those bodies until the
       cell is drawn; lact_reference and lact_integrator are drawn with their
       wells, which their extractions carry.
     - every whole-circuit bench; signoff/lact_reference.toml and
       signoff/lact_integrator.toml (DRC, LVS and the extracted netlist).
   * - C9
     - The ramp-start figure measured drift within a ramp and missed a
       constant error.
     - minor
     - Replica current averaged over each ramp and vref at each fire against
       static operating points at the six trial codes.
     - cal.ramp_err_pct (row ramp_start); tests/test_ramp.py.
   * - C10
     - The RGC bench ran at an ideal vcm of 0.6 V, away from the circuit's
       0.42 to 0.56 V, and gave no unity-gain frequency.
     - minor
     - The bench takes vcm from lact_bias and prints unity_khz.
     - rgc at every corner (rows rgc_loop_gain, rgc_phase_margin, full_scale).
   * - C11
     - cal failed in a checkout whose path has capitals, because ngspice
       lowercases the .model line that names the controller image.
     - minor
     - Every path in a bench deck is relative to the run folder, and the
       image is linked into it.
     - tests/test_cal_deck.py builds the deck in a folder with capitals and
       fails on any absolute path of the checkout.
   * - C12
     - The DAC schematic is written by a script.
     - minor
     - One switched output (the fixed group, the six bit groups with their
       cascodes, and the output and dump switches as bus-indexed instances)
       is drawn by hand as lact_dac_out, and the lines, boost and power-down
       pulls as lact_dac_bias. spice/lact_dac.spice places the bias leaf once
       and the output thirteen times, the replica with five fingers a unit
       against six. The script is removed, and the device count and fingers
       are unchanged (376 MOS).
     - tests/test_netlists.py checks the unit fingers and group sizes of
       both leaves and the thirteen outputs of lact_dac.spice. cal, wake and
       replica at tt (`signoff sim` with `--samples 0`, schematic) gave the
       same figures before and after the change: code 19, 201.165 kHz,
       +0.328 dB, -40.23 dBc, 189.9 uV, ramp error 0.2356%, 84.23 uW,
       19.93 nA, replica ratio 0.8489 at code 0.
   * - C13
     - iref keeps flowing in power-down, and a design note denied a pbias
       boost that still existed.
     - minor
     - The pbias boost is removed, and lact_bias says so on its schematic.
       iref is the one current that flows in power-down, because it comes
       from outside the IP, and the README says so.
     - README section on power-down; design note 3.1.

4. Findings on the plan, revision 3
===================================

The findings below are those of the design review on the third revision
of the plan (section 4 of the review), each with its fix and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With IA and IX off each integrator holds its differential state, so
       a sleep with a DC input keeps about 1 uA in one output copy.
     - serious
     - Each integrator has switches on en that discharge its capacitor nodes,
       and the DAC outputs that feed the loop gates are pulled to vss, so no
       output copy conducts in a sleep.
     - wake.pd_na after a sleep with the DC input applied (row power_down).
   * - V2
     - Without a cascode on the output copy the DC gain reaches -1.08 dB at
       ss_cold and +0.70 dB at ff_hot.
     - serious
     - A cascode (MK) driven from the far charging device's gate holds each
       output copy's drain at the cross device's drain voltage, and the DC
       gain is -0.21 to +0.77 dB over the corners. At ss_cold the cascodes
       keep only -4 to 12 mV of Vds - Vdsat (sat_int1_cascode_mv,
       sat_int2_cascode_mv), below the 50 mV of the headroom budget, which
       is open.
     - cal.gain_db at every corner (row dc_gain).
   * - V3
     - A p-to-n mismatch leaks the class-AB common mode into the difference,
       about -37 dBc at the THD drive with 1.5 mV of loop offset.
     - serious
     - The idle current was chosen between noise and THD (design notes 7.2).
       With the drive taken from the simulated IX and input path (design
       notes 7.8), THD misses at ss_cold (-39.0 dBc), ff_cold (-38.8 dBc)
       and ff_hot (-40.0 dBc); those rows and the mismatch row are listed
       with their figures in signoff/pending.
     - eight mismatch samples of cal at tt (project row thd_mismatch_tt).
   * - V4
     - The reference's fixed-current slope does not follow the loops',
       worth 1.7% of cutoff at the extreme corners.
     - minor
     - Budgeted at 2% in the cutoff budget.
     - cal at every corner (row cutoff); the model bench prints nvt_ref_mv
       and the loops' nvt1_mv and nvt2_mv at every corner, and `make
       model-swap` gives this term 0.5 to 3.3% of the cutoff (design notes
       11).
   * - V5
     - The wake bench measures power with half full scale at the input,
       where the class-AB currents add about 6 uA.
     - minor
     - The 45 uA design limit applies at that drive.
     - wake.on_uw (row power_on).

5. Findings on the ready timing change
======================================

The controller's settling phase grew from six to eight cycles (design notes
2.10), which departs from the calibration sequence of the plan. A reviewer
who had no part in the change worked the controller's sequences in Icarus,
every bench window that depends on ready, and the margin to the 60 us row.
The table keeps each finding with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The pending row of settled_at_ready stays while the wake bench gives
       0 us late at every corner, and signoff fails a pending row under
       which nothing fails.
     - serious
     - The row was removed, and so was the project's crossing row at
       ff_rc_high, which now also settles before ready.
     - wake.late_settle_us at every corner (row settled_at_ready).
   * - T2
     - The datasheet, the README, the review table, the wake deck's header
       and design notes section 9 still gave six cycles, 50.5 us, 72 us and
       104 us.
     - minor
     - Each gives eight cycles, 52.5 us, 74 us and 106 us.
     - reading; no test.
   * - T3
     - No fixed or random case of the controller testbench drops en at the
       two new settling edges or at the ready edge.
     - minor
     - Cases at edge 52, 0.5 ns before the edge, and at edge 53, 0.5 ns
       after it.
     - logic bench (row logic_bench).

The reviewer found sound: identical code, boost, rst, run, fire and pd
against the previous controller over 3,000 random en pulses and 20 full
calibrations, the 3-bit count saturating at 7, the fixed read times of the
cal and model benches (1.5 us after ready) and the wake bench's windows,
and settle_us of 52.5 us at the five corners and at ff_rc_high, which
leaves 7.5 us to the 60 us row.

6. Findings on the class-AB circuit with its core drawn
=======================================================

A review of the class-AB circuit with its integrators, capacitor array and
reference drawn ran the sign-off, eight crossings of the calibration bench
and a further mismatch draw, and read the integrator, split and RGC
netlists. The table keeps each finding with its fix and the run that
covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Calibrated cutoff 181.7 kHz at ss_hot and 223.1 kHz at ff_cold, and
       220.9 and 182.1 kHz at the capacitor crossings, because the charging
       device's gate coupling lifts the response in proportion to its ratio
       to the MIM.
     - serious
     - Neutralisers on the charging gates, a faster RGC, a rounding search
       and the replica recentred (design notes 13.1, 13.4 and 13.6).
     - cal at every corner (rows cutoff and cutoff_tt); `make crossings`
       (design notes 9).
   * - D2
     - THD -38.77 to -39.80 dBc at three corners and 5 of 8 mismatch
       samples above -40 dBc at tt; the split's idle sink in triode at
       ss_cold.
     - serious
     - Split headroom and area, output diode level-shifted, output mirrors
       at twice their area; cal prints HD2, HD3 and HD3 by stage (design
       notes 13.2, 13.5 and 13.8).
     - cal at every corner (row thd) and over 8 samples at tt (row
       thd_mismatch_tt).
   * - D3
     - The model gives -93 dBc at 50 kHz where the transistors give -40.1.
     - serious
     - None in this revision. The model's loops keep one exponential law.
     - Open item model_thd in signoff/pending.
   * - D4
     - DC gain -0.99 dB at ff, 1.98 V, 85 C with resistors and capacitors
       high.
     - minor
     - That crossing (ff_rc_high) is run by `make crossings`.
     - `make crossings` (design notes 9).
   * - D5
     - 46.8 uA with half full scale at the input against the plan's 45 uA.
     - minor
     - DAC lines drop at the final code (design notes 13.9).
     - wake.after_ready_ua at tt (open item power_budget while above 45).
   * - D6
     - A distribution's own python3 refuses pip installs, so .ci/run stops.
     - minor
     - .ci/run installs python3-venv, and the Makefile runs every Python
       step from a virtual environment under build/.
     - .ci/run on a clean clone with an empty HOME.
   * - D7
     - The output swing before ready is not given.
     - minor
     - The datasheet gives the range of the differential output from en to
       ready at each corner.
     - Not given yet (open item output_range_before_ready in
       signoff/pending).
   * - D8
     - A further draw of 8 mismatch samples gave DC gain from -0.14 to
       +0.95 dB at tt.
     - minor
     - Project row on the gain of every sample; split devices at 2.25 and
       output mirrors at twice their area.
     - cal over 8 samples at tt (row dc_gain_mismatch_tt).

7. Findings on the plan, revision 4
===================================

A reviewer who had no part in revision 4 worked its changes by hand and
with a charge-sheet model of the loop unit. The table keeps each finding
with the fix and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Full neutralisation leaves 0.19 (d ln MIM - d ln Cox) of spread, -4.1%
       at ff_cold.
     - serious
     - Neutralisers at 0.75 of the charging unit's Cgs + Cgb, a net 25% of
       the coupling at idle (design notes 13.1).
     - `make neutraliser`; cal at every corner (row cutoff).
   * - F2
     - The search returns floor(x - 0.5), one LSB low on average.
     - serious
     - Replica fixed group short of the main outputs by half a unit and by
       the recentring (design notes 13.6).
     - `make model-swap` prints the rounding at every corner;
       tests/test_netlists.py holds the replica's fixed group.
   * - F3
     - A full-width neutraliser over-cancels by 0.12 to 0.17 pF and swings
       within each cycle.
     - serious
     - Sized from one-device decks at idle and at both THD peaks; THD run at
       every corner before drawing.
     - `make neutraliser`; cal at every corner (row thd).
   * - F4
     - A stored code used at another temperature gives 135 to 140 kHz.
     - serious
     - Not built in this revision. The controller has no stored code, so
       every wake runs the full search.
     - None yet (open item stored_code in signoff/pending).
   * - F5
     - The output cascode keeps -4 to +12 mV at ss_cold.
     - serious
     - Output diode level-shifted through an lvt follower with a bypass unit
       (design notes 13.2).
     - cal margins at ss_cold and ss_hot (sat_int*_cascode_mv).
   * - F6
     - A power figure taken after ready hides the search's draw.
     - minor
     - The wake bench prints the search mean and the figure after ready, and
       on_uw takes the larger (design notes 13.9).
     - wake at tt (row power_on, open in signoff/pending).
   * - F7
     - Mismatch adds about -40 dBc of its own, so -43 dBc nominal is needed.
     - minor
     - Split and output mirrors at about twice their area.
     - cal over 8 samples at tt (row thd_mismatch_tt).
   * - F8
     - An RGC crossing at 1 MHz still leaves |Zin| at 3.4% of the resistor.
     - minor
     - The target is the input path's share of the cutoff (design notes
       13.4).
     - `make model-swap`, input path group.
