<!-- ---------------------------------------------------------------------- -->
<!-- README.md   LACT, self-calibrating anti-alias low-pass filter IP        -->
<!-- ---------------------------------------------------------------------- -->

# LACT

LACT is a self-calibrating, current-mode anti-alias low-pass filter for the
sensor inputs of a low-power microcontroller on SKY130. Each input feeds a
100 kOhm res_high_po resistor into a regulated-cascode virtual ground, whose
class-A current drives two weak-inversion MOS log-domain lossy integrators in
cascade. A 6-bit current DAC sets the integrators' bias currents IA, IB and IX
from one code, so the DC gain stays at 0 dB while the poles move. On every
wake from power-down a replica capacitor is charged by a copy of IX for four
clock periods and compared with a reference of four stacked lvt pairs
(4 ln8 nVT); a SystemVerilog successive-approximation controller searches the
code that puts the cutoff at 200 kHz against the 1 MHz system clock.

## 1. Block diagram

The signal path runs left to right; the calibration loop sits below it.

```
 inp ─ 100k ─┐                                               ┌─ 100k ─ vcm
             RGC ─► integrator 1 ─► integrator 2 ─► output ──┤          outp, outn
 inn ─ 100k ─┘        ▲ IA IB IX        ▲ IA IB IX           └─ 100k ─ vcm
                      │                 │
 iref ─► bias ─► DAC ─┴─────────────────┴─► replica copy ─► Crep ramp ─┐
                  ▲                                                    ▼
                  │ code[5:0]          reference 4 ln8 nVT ─► preamp ─► StrongARM latch
 clk, en ─► controller (SAR, d_cosim) ◄──────────────────────────────── cmp
                  │
                  └─► ready, code[5:0]
```

## 2. Results

The table below gives the figures of the last sign-off run at the typical
corner (tt, 1.8 V, 27 C). Every figure comes from the schematic (xschem
netlists with estimated wire loads) in ngspice; nothing is drawn or extracted
yet. Figures at the other corners are in build/signoff/lact/ after a run.

RESULTS_TABLE

## 3. Tools

The project needs the tools below, all on the machine image except the
Python packages, which `.ci/run` installs from requirements.txt.

| tool | use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 | controller in d_cosim and its testbenches |
| xschem | leaf cell netlists |
| OpenROAD-flow-scripts, Yosys | controller flow on sky130hd |
| SKY130 PDK ($PDK_ROOT/sky130A) | device models and standard cells |
| Python 3.11 with numpy and pytest | command benches, measurements, tests |

## 4. Use

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make` | netlists the cells, builds the controller image, then wakes and calibrates LACT at typical and prints the code and the cutoff |
| `make test` | runs the unit tests of the measurements, the netlist rules and the controller benches |

`make signoff` runs `signoff run signoff/lact.toml`, every bench at every
corner. Rows that are not met yet are listed, with their figures and reasons,
in signoff/pending, which `.ci/run` prints at the end.

## 5. Layout of the sources

| path | contents |
|---|---|
| cells/ | xschem leaf cells and symbols; cells/draw_dac.py draws the DAC arrays |
| spice/ | lact_core.spice (analog leaves wired) and lact.spice (core, controller and bridges) |
| rtl/ | lact_ctrl.sv, the calibration controller |
| benches/ | ngspice decks and Python command benches |
| lact_meas/ | measurements: cutoff, gain, THD, settling, noise, agreement |
| tests/ | pytest tests, Icarus benches, test inputs in tests/cases/ |
| flow/ | OpenROAD flow settings for the controller |
| doc/ | design notes and the review table |
| signoff/ | sign-off configuration, the locked limits and the pending list |
