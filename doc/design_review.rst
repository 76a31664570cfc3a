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
     - not built yet: the model's mismatch run is listed as open.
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
     - ready rises six cycles after the final code is applied (50.5 us
       after en).
     - logic bench checks the edge of ready; wake.late_settle_us with a
       goal of 0.
   * - 4
     - A model cutoff 10% low gives fc_err_pct = -10, which passes a lone
       maximum of 3.
     - fc_err_pct is the absolute error in percent.
     - lact_meas.fc_err_pct with tests for a model 10% low and 10% high; the
       model bench itself is not built yet.
