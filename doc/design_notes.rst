.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=========================
LACT design notes
=========================

Each entry is a failure seen in simulation while the first cut was built,
with its cause and the fix now in the sources. Figures are from the
schematic at tt unless a corner is named.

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
see a different slope from the IA devices. The IB sink is trimmed to
33/16 of the IB diode, which sets IB to 1.06 IA and brings the gain of one
integrator to within 0.6 dB over the code range.

1.3 Pole per microampere lower than planned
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

2.2 Replica copy from series stacks
-----------------------------------
The replica groups were first drawn as stacks of units in series. The stack
does not divide by its length (a stack of four gave 0.29, not 0.25), so the
replica groups are now single devices five units long, which gives a copy
ratio of 0.15 that the calibration centring takes up.

3. Bias and start-up
====================

3.1 PMOS line boost raised every mirror
---------------------------------------
The wake boost first pulled extra current through the pbias diode. That
raised every PMOS copy fivefold for four cycles instead of only slewing the
line, and threw the reference into a slow recovery. The boost is now kept
in the DAC's own fixed lines only.
