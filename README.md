<!-- ---------------------------------------------------------------------- -->
<!-- README.md   LACT, self-calibrating anti-alias low-pass filter IP        -->
<!-- ---------------------------------------------------------------------- -->

# LACT

LACT is a self-calibrating, current-mode anti-alias low-pass filter for the
sensor inputs of a low-power microcontroller on SKY130. Each input feeds a
100 kOhm res_high_po resistor into a regulated-cascode virtual ground. A
class-AB split turns the two RGC currents into two positive currents with
a small idle value that follows IX, and these drive two weak-inversion MOS
log-domain lossy integrators in cascade. A 6-bit current DAC sets the
integrators' bias currents IA, IB and IX from one code, so the DC gain stays
at 0 dB while the poles move. On every wake from power-down a replica
capacitor is charged by a copy of IX for four clock periods and compared
with a reference of four stacked lvt pairs (4 ln8 nVT); a SystemVerilog
successive-approximation controller searches the code that puts the cutoff
at 200 kHz against the 1 MHz system clock.

## 1. Block diagram

The signal path runs left to right; the calibration loop sits below it.

```
 inp ─ 100k ─┐                                                     ┌─ 100k ─ vcm
             RGC ─► split ─► integrator 1 ─► integrator 2 ─► output ┤         outp, outn
 inn ─ 100k ─┘                 ▲ IA IB IX      ▲ IA IB IX          └─ 100k ─ vcm
                               │               │
 iref ─► bias ─► DAC ──────────┴───────────────┴─► replica copy ─► Crep ramp ─┐
                  ▲                                                           ▼
                  │ code[5:0]          reference 4 ln8 nVT ─► preamp ─► StrongARM latch
 clk, en ─► controller (SAR, d_cosim) ◄───────────────────────────────────── cmp
                  │
                  └─► ready, code[5:0]
```

## 2. Results

The figures below come from `signoff run signoff/lact.toml`, run by
`.ci/run` on a clean clone of this revision, at the five corners of the
locked limits: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C). lact_caps and
lact_reference are simulated from their extracted layouts, every other cell
from its schematic with estimated wire and well loads. The offset bench ran
its 30 mismatch samples at tt, and cal its 8 at tt.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| cutoff after calibration | 184 to 216 kHz | 201.2 | 183.3 (ss_hot), 223.3 (ff_cold) | open |
| enable to settled output | at most 60 us | 50.5 | 50.6 (ss_hot) | met |
| DC gain after calibration | -1 to +1 dB | +0.33 | +0.77 (ff_cold) | met |
| THD at 50 kHz, half-bias peak | at most -40 dBc | -40.2 | -38.8 (ff_cold), -39.0 (ss_cold), -40.0 (ff_hot) | open |
| input-referred noise, 1 Hz to 200 kHz | at most 200 uV | 189.9 | tt only | met |
| enabled power | at most 90 uW | 84.2 | tt only | met |
| power-down supply current | at most 50 nA | 19.9 | tt only | met |
| comparator trip sigma/mean, 30 samples | at most 1.5% | 0.64% | tt only | met |
| RGC loop gain at 1 kHz | at least 40 dB | 47.8 | 46.2 (ss_hot) | met |
| RGC phase margin | at least 45 deg | 69.4 | 64.9 (ff_hot) | met |
| controller bench failures, unknowns after reset | 0 | 0, 0 | RTL | met |
| controller flow: violations, slack slow / fast | 0, at least 0 ns | 0, 0.35 / 0.18 | sky130hd | met |
| model against transistors | at most 3% | 1.01% | 1.41% (ff_hot) | met in the model bench's own runs with the drawn integrator (section 3), not yet in a whole run |

The cutoff before calibration (code 32) and after it is given below for
each corner, from the same run, with the idle output current Io of
each integrator's p side.

| corner | code 32, kHz | calibrated code | calibrated, kHz | Io int1, uA | Io int2, uA |
|---|---|---|---|---|---|
| tt | 231.3 | 19 | 201.2 | 0.46 | 0.32 |
| ss_cold | 224.8 | 15 | 191.3 | 0.40 | 0.28 |
| ss_hot | 181.6 | 33 | 183.3 | 0.58 | 0.41 |
| ff_cold | 313.1 | 6 | 223.3 | 0.35 | 0.25 |
| ff_hot | 237.1 | 22 | 215.4 | 0.49 | 0.35 |

The class-AB idle current adds to each integrator's pole, so the cutoff
follows IX with less than unit slope and the calibration corrects only part
of the spread before it (design notes, section 7.4). The project's own rows
hold the cases of the reviews, as below.

| project row | limit | figure | source |
|---|---|---|---|
| replica current and vref during the ramps | at most 0.5% | 0.24% at tt, 0.46% at ff_hot | cal, schematic with drawn caps and reference |
| output settled at ready | 0 us late | 0 at tt, 0.13 us at ss_hot (open) | wake |
| common-gate current at full scale, common mode 20 mV off | at least 0.1 uA | 0.17 uA at ff_hot | rgc |
| replica copy and cascode headroom, ramp at 0.4 V | at least 50 mV | 97 mV at ss_cold, code 63 | replica |
| code of a second wake after a sleep | same code | same at tt, ss_cold, ff_hot | wake |
| cutoff and THD, 8 mismatch samples at tt | 184 to 216 kHz, -40 dBc | 195.2 to 204.7 kHz met; -40.2 to -35.2 dBc, 7 samples open | cal --samples 8 |

The drawn cells have sign-off configurations of their own, whose rows are
simulated on the extracted netlist only:

| cell | row | limit | extracted figure |
|---|---|---|---|
| lact_caps | replica over integrator capacitance | 0.744 to 0.751 | 0.7474 to 0.7480 |
| lact_reference | vref | 268 to 364 mV | 273.6 to 359.0 mV |
| lact_reference | vref to vss after pd rises | at most 1 us | 0.30 to 0.73 us |
| lact_reference | vref within 0.1% after pd falls | at most 10 us | 7.7 to 9.0 us |
| lact_integrator | DC current gain of one integrator, 0.75 uA bias | 0.05 to 0.6 dB | 0.12 to 0.39 dB |

The layouts are drawn by layout/lact_core.tcl (Magic) and pictured by
layout/render.py.

![lact_caps](doc/lact_caps.png)

![lact_reference](doc/lact_reference.png)

![lact_integrator](doc/lact_integrator.png)

lact_integrator places its sixteen loop units in one row. The p and n
device of each loop position stand side by side, and the pairs alternate
between p n and n p. Both halves then have their centroid at the middle
of the row. The level stack and its four followers fill a second row above.
Both rows lie in one deep n-well tied to vdd, under an n-well sheet with a
hole for each unit, so every unit has its own p-well tied by its ring to
its body net (inp, inn, dp, dn, cp, cn, ocp, ocn, s1, s2, vdl or vss) and
every unit is drawn alike. The mirrors, sinks and degeneration resistors
are placed mirror-symmetric about the middle of their rows, with the sink
diodes at the centre and the two units of each output diode at the ends. Each res_high_po is folded into bars of equal length in one
ring (four of 48.25 um or two of 47.5 um). The p nets and the n nets take
their tracks and buses in the same sequence from opposite ends, because
cp and cn on neighbouring tracks and buses coupled by 34 fF, which adds to
the differential capacitance that the replica does not see. They now
couple by 11 fF. The extraction holds 4.0 pF
(lact_integrator.wiring_fF from `signoff run signoff/lact_integrator.toml`),
of which 2.0 pF lies between vdd and vss in the deep n-well, and cp and cn
carry 0.14 pF each.

The table below compares the whole circuit at tt with the extracted
integrators (`signoff sim signoff/lact.toml cal` and `wake`, `--corner tt
--samples 0`) against the schematic integrators of the sign-off run in the
results above. Both use the drawn lact_caps and lact_reference.

| figure | schematic integrators | extracted integrators |
|---|---|---|
| calibrated code | 19 | 19 |
| cutoff after calibration | 201.16 kHz | 199.02 kHz |
| cutoff at code 32 | 231.3 kHz | 228.9 kHz |
| DC gain | +0.33 dB | +0.20 dB |
| THD at 50 kHz | -40.2 dBc | -40.1 dBc |
| input-referred noise | 189.9 uV | 191.1 uV |
| enabled power | 84.2 uW | 84.2 uW |
| enable to settled output | 50.5 us | 50.5 us |
| power-down current after a sleep | 19.9 nA | 23.2 nA |

The DC gain falls by 0.066 dB in each integrator, because every bar of a
folded resistor has its own heads, four in the IB diode's resistor and two
in each IA + IB sink's. That raises the sinks' current by 0.4% and IB' by
0.8%. The cutoff falls by 1.1%. With the schematic's estimated loads on the
extracted devices the same response deck gives 200.8 kHz, so 1.8 kHz of the
shift comes from the extracted capacitance, which sits on the loop nodes in
other shares than the estimates (vdl 0.27 pF against 0.41 pF, cp 0.14 pF
against 0.12 pF). The power-down current is still falling in its
window (26.4 nA from 20 to 22 us after the sleep, 20.6 nA from 28 to
30 us). The likely cause is the p-wells discharging through their
junctions to the deep n-well at vdd, where the estimates sat at vss and
drew nothing from the supply.

The response after calibration at every corner and the wake, sleep and
second wake at tt are drawn by doc/plots.py from the waveforms of the
sign-off run in the results above.

![response](doc/lact_response.png)

![wake](doc/lact_wake.png)

In power-down every gate line, vref, the comparator nodes and the
integrator capacitor nodes are pulled to a rail within 1 us, and the wake
bench measures 6.5 nA from cold and 19.9 nA 20 to 30 us after en falls
following a full calibration at tt. iref still flows in power-down, because
it is supplied from outside the IP, so the system must switch it off
together with en. Rows that are not met stand in
signoff/pending with their figures and reasons.

## 3. Model

model/lact.va is a Verilog-A model of the whole IP, compiled by OpenVAF
(`make model`, part of `make build`). Each integrator side follows C nVT
dIp/dt = A Iin,p - IX Ip - In Ip, fed through the class-AB split's
geometric-mean law, and the model adds the replica ramp, the reference 4 ln8
nVT and the comparator with its offset. Its parameters come from block decks
that benches/model.py runs at the corner. Only the replica's reset switch
and the latch's speed are idealised by defaults in the source. The DAC gives
its code-0 current and bit weights for every output, the capacitor array and
the ramp node give their capacitances, and the reference and comparator give
nVT and the offset. At the model's calibrated code, the input path, both
integrators and the output stage give their measured responses. These
include the RGC's roll-off, the peaking of each charging gate from the loop
devices' gate capacitance, and the output mirrors. The model calibrates with
the controller image through d_cosim, and its cutoff is compared with
lact_core's at the same code.

The table gives the model bench at each corner
(`signoff sim signoff/lact.toml model --corner CORNER --samples 0`),
with every cell from its schematic except the drawn lact_caps,
lact_reference and lact_integrator, which are simulated from their
extraction.

| corner | model code | model cutoff, kHz | transistors at that code, kHz | error |
|---|---|---|---|---|
| tt | 18 | 194.3 | 196.3 | 1.01% |
| ss_cold | 14 | 185.2 | 187.2 | 1.04% |
| ss_hot | 33 | 180.0 | 181.7 | 0.94% |
| ff_cold | 6 | 216.1 | 218.7 | 1.17% |
| ff_hot | 21 | 208.0 | 211.0 | 1.41% |

`make model-swap` calibrates the model at every corner with each group of
its parameters set to the tt value in turn, and shows which group carries
the spread of the calibrated cutoff. Its tables land in
build/model_swap/spec/model_swap/CORNER/swap.md, and design notes,
section 11, gives them with the cause that they point to.

Four mismatch samples at tt (`--samples 4`) calibrated the model to codes
17 to 20 and 193.0 to 199.6 kHz, within 0.5 to 1.8% of the transistors,
in a run with the schematic lact_integrator.
The 30-sample row cutoff_mismatch has not been run yet.

`make model-thd` calibrates the model at tt and runs THD against frequency
with the drive of the cal bench, and writes the table to
build/model_thd/thd.md. It gave the figures below (model, code 18, 74.4 mV
peak differential drive).

| frequency, kHz | 10 | 20 | 50 | 100 | 150 | 200 |
|---|---|---|---|---|---|---|
| THD, dBc | -105.8 | -100.0 | -93.2 | -90.4 | -91.0 | -92.8 |

The model's THD is some 50 dB below the transistors' -40.2 dBc at 50 kHz,
because it leaves out the sources of that distortion. Its loops follow an
exponential law with one effective nVT, where the transistors sit in
moderate inversion, and the node dynamics are linear sections measured at
the idle point, so they do not slow down as a class-AB side's current falls.
The model also carries no p-to-n mismatch inside the loops, only that of the
DAC outputs. Its THD shows what the split's law and the measured sections
add, and is no estimate of the circuit's.

## 4. Tools

The project needs the tools below, all on the machine image except the
Python packages, which `.ci/run` installs from requirements.txt.

| tool | use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 | controller in d_cosim and its testbenches |
| xschem | leaf cell netlists |
| Magic | layout of lact_caps, lact_reference and lact_integrator (layout/lact_core.tcl) |
| OpenROAD-flow-scripts, Yosys | controller flow on sky130hd |
| OpenVAF | compiles the Verilog-A model |
| SKY130 PDK ($PDK_ROOT/sky130A) | device models and standard cells |
| Python 3.11 with numpy, pytest and matplotlib | command benches, measurements, tests, plots |

## 5. Use

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make` | netlists the cells, builds the controller image, then wakes and calibrates LACT at typical and prints the code and the cutoff |
| `make test` | runs the unit tests of the measurements, the netlist rules and the controller benches |
| `make model-thd` | calibrates the Verilog-A model at tt and writes its THD against frequency to build/model_thd/thd.md |
| `make model-swap` | calibrates the model at every corner with each parameter group at its tt value, for the cutoff spread |

`make signoff` runs `signoff run signoff/lact.toml`, every bench at every
corner. Rows that are not met yet are listed, with their figures and reasons,
in signoff/pending, which `.ci/run` prints at the end.

## 6. Layout of the sources

| path | contents |
|---|---|
| cells/ | xschem leaf cells and symbols, the DAC as one switched output (lact_dac_out) and its lines (lact_dac_bias) |
| spice/ | lact_dac.spice (the DAC's thirteen outputs and bias leaf), lact_core.spice (analog leaves wired) and lact.spice (core, controller and bridges) |
| rtl/ | lact_ctrl.sv, the calibration controller |
| model/ | lact.va, the Verilog-A model of LACT |
| benches/ | ngspice decks and Python command benches |
| lact_meas/ | measurements: cutoff, gain, THD, settling, noise, agreement |
| tests/ | pytest tests, Icarus benches, test inputs in tests/cases/ |
| flow/ | OpenROAD flow settings for the controller |
| layout/ | lact_core.tcl, the Magic script of the drawn cells, and render.py for their pictures |
| mk/, sweeps/ | make fragments: layout, the model, the crossings beyond the sign-off corners (`make crossings`), the model's THD sweep (`make model-thd`) and its group swap (`make model-swap`) |
| doc/ | design notes, the review table and the pictures |
| signoff/ | sign-off configuration, the locked limits and the pending list |
