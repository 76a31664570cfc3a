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

All figures below come from `signoff run signoff/lact.toml` on the schematic
(xschem netlists with estimated wire loads, no layout), at the five corners
of the locked limits: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C).

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| cutoff after calibration | 184 to 216 kHz | 194.4 | 184.5 (ss_hot) | met |
| enable to settled output | at most 60 us | 50.5 | 50.5 (ss_cold) | met |
| DC gain after calibration | -1 to +1 dB | -0.03 | -0.50 (ss_cold) | met |
| THD at 50 kHz, half-bias peak | at most -40 dBc | -47.0 | -44.8 (ff_hot) | met |
| input-referred noise, 1 Hz to 200 kHz | at most 200 uV | 416 | tt only | open |
| enabled power | at most 90 uW | 114 | tt only | open |
| power-down supply current | at most 50 nA | 6.9 | tt only | met |
| comparator trip sigma/mean, 30 samples | at most 1.5% | 0.68% | tt only | met |
| RGC loop gain at 1 kHz | at least 40 dB | 49.2 | 47.6 (ss_hot) | met |
| RGC phase margin | at least 45 deg | 68.4 | 62.5 (ff_hot) | met |
| controller bench failures, unknowns after reset | 0 | 0, 0 | RTL | met |
| controller flow: violations, slack slow / fast | 0, at least 0 ns | 0, 0.35 / 0.18 | sky130hd | met |
| model against transistors | at most 3% | | | not built |

The cutoff before calibration (code 32) and after it is given below for
each corner, from the cal bench of the same run.

| corner | code 32, kHz | calibrated code | calibrated, kHz |
|---|---|---|---|
| tt | 192.6 | 33 | 194.4 |
| ss_cold | 196.4 | 31 | 194.1 |
| ss_hot | 159.7 | 50 | 184.5 |
| ff_cold | 242.0 | 18 | 206.0 |
| ff_hot | 194.4 | 33 | 196.3 |

The response after calibration at every corner and the wake at tt are
plotted below (doc/plots.py draws both from the run's waveforms).

![response](doc/lact_response.png)

![wake](doc/lact_wake.png)

Open rows stand in signoff/pending with their figures. The project's own
rows hold the cases of the second review: the replica current and vref
during each ramp (1.44% at ff_hot against 0.5%, open), the output settled
at ready (met) and the common-gate current at full scale with the common
mode 20 mV off (0.19 uA at ff_hot against 0.1 uA, met).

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
| Python 3.11 with numpy, pytest and matplotlib | command benches, measurements, tests, plots |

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
