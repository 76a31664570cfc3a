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

doc/datasheet.rst gives every row of the specification with its limit and
its figure at each corner, the cutoff before and after calibration, the
wake sequence, THD against frequency, the noise spectrum, vcm, the
power-down currents and the layouts, each figure with the run that made it.
The figures come from `signoff run signoff/lact.toml` on this revision, with
the integrators, the capacitor array and the reference simulated from their
extracted layouts and every other leaf from its schematic. The table
below gives the worst corner of the main rows.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| cutoff after calibration | 184 to 216 kHz | 200.0 | 191.2 (ss_cold), 211.4 (ff_hot) | met |
| enable to settled output | at most 60 us | 52.5 | 52.5 (every corner) | met |
| DC gain after calibration | -1 to +1 dB | +0.21 | +0.57 (ff_cold) | met |
| THD at 50 kHz, half-bias peak | at most -40 dBc | -41.6 | -40.8 (ss_cold) | met |
| input-referred noise, 1 Hz to 200 kHz | at most 200 uV | 197.0 | tt only | met |
| enabled power, larger of search mean and after ready | at most 90 uW | 128.8 (85.5 after ready) | tt only | open |
| power-down supply current | at most 50 nA | 22.3 | tt only | met |
| model against transistors | at most 3% | 1.79% | 2.59% (ff_hot) | met |

Rows that are not met stand in signoff/pending with their figures and
reasons, and `.ci/run` prints that list at the end.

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
lact_core's at the same code (row model_agreement). Over 30 mismatch
samples at tt it gives the stretch row cutoff_mismatch.

`make model-swap` calibrates the model at every corner with each group of
its parameters set to the tt value in turn, and shows which group carries
the spread of the calibrated cutoff. Its tables land in
build/model_swap/spec/model_swap/CORNER/swap.md, and design notes,
section 11, gives them with the cause that they point to.

`make model-thd` calibrates the model at tt and runs THD against frequency
with the drive of the cal bench. Its loops follow an exponential law with
one effective nVT and carry no p-to-n mismatch, so its THD shows only what
the split's law and the measured sections add, and is no estimate of the
circuit's (datasheet, section 7).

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
| doc/ | datasheet, design notes, the review table, the pictures and plots.py that draws the plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
