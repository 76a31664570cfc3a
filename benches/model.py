#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   model parameters, model calibration and agreement
# ----------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

from simulate import ROOT, SOURCE, BenchError, bench_entry, bits, includes, measured, print_figures, run, setting
from cal import CALIBRATION_END, CORE, code_measures, inputs, read_code, static_logic, supplies, wake_lines
from lact_meas import (MeasurementError, bit_weights, conductance_capacitance, cutoff_hz,
                       dac_current, fc_err_pct, output_stage, rational_fit, read_complex,
                       simplest_fit)

OSDI = ROOT / "build" / "model" / "lact.osdi"
IMAGE = ROOT / "build" / "rtl" / "lact_ctrl.vvp"
LEVELS = ROOT / "spice" / "lact.spice"

ONE_HOT = [0] + [1 << index for index in range(6)]

# DAC outputs: model name, core net
OUTPUTS = [("ix1", "o1x"), ("ia1p", "o1fp"), ("ia1n", "o1fn"), ("iag1p", "o1gp"), ("iag1n", "o1gn"),
           ("ib1", "o1b"), ("ix2", "o2x"), ("ia2p", "o2fp"), ("ia2n", "o2fn"), ("iag2p", "o2gp"),
           ("iag2n", "o2gn"), ("ib2", "o2b"), ("irep", "rep")]

# Fitted forms (zeros, poles) and the band they must hold, up to five times fc
# A fast input stage leaves the input path nearly flat, where a 2/3 fit
# can put a pole in the right half-plane, so the lowest order that holds
# is taken and carried as 2/3.
INPUT_FORMS = [(0, 1), (0, 2), (1, 2), (2, 3)]
DRIVE_FORM = (2, 3)
OUTPUT_FORM = (1, 2)
FIT_BAND = 1e6

# The mirror's response is flat to a few MHz at most corners but notches near
# 1 MHz at ss_cold, so no one order fits every corner: the lowest order that
# holds up to three times fc is taken, and the model carries it as 2/2.
MIRROR_FORMS = [(1, 1), (1, 2), (2, 2)]
MIRROR_BAND = 0.6e6
FIT_TOLERANCE = 0.03

# Stimulus of the block decks: per-side AC current and the injection frequency
SIDE_AC = 0.5
INJECTION_HZ = 10e3
RAMP_HZ = 100e3
SWEEP = "dec 40 1k 10meg"


# ----------------------------------------------------------------------------
# Reference, bias and comparator
# ----------------------------------------------------------------------------

RAMP_LEVELS = 5


def ramp_levels():
    """The ramp node's capacitance at the middle of each of RAMP_LEVELS equal
    steps from 0 to vref, so that their mean is the charge over the voltage of
    a ramp that ends at vref. The junctions and the preamplifier's gate give
    more capacitance low on the ramp than at its middle. The levels are set
    while vref_v is still in the current plot."""
    levels, sweeps = [], []
    for step in range(RAMP_LEVELS):
        levels += [f"let edge = vref_v * {(step + 0.5) / RAMP_LEVELS:g}", f"set level{step} = $&edge"]
        sweeps += [f"alter vbase dc = $level{step}", f"ac lin 1 {RAMP_HZ:g} {RAMP_HZ:g}",
                   "let yramp = (v(base) - v(ramp)) / 1e7 / v(ramp)",
                   f"let cramp_{step}_f = imag(yramp) / (2 * pi * {RAMP_HZ:g})", f"print cramp_{step}_f"]
    return "\n".join(levels) + "\n", "\n".join(sweeps) + "\n"


def comparator_deck(work, vdd):
    # The ramp node is the replica's capacitor behind 10 MOhm, held still for
    # each fire as between run falling and the strobe. Every fire runs with a
    # 0.05 ns step limit, because the latch regenerates in about 0.2 ns. The
    # trip is read on the ramp node itself, because the node leaks up to 1 nA
    # at the hot corners, which drops 10 mV across the feed.
    return f"""* LACT model parameters from the reference, bias and comparator
{includes(work, core_only=True)}
vdd    vdd 0 {vdd}
vss    vss 0 0
iref   0 irefs 1u
viref  irefs iref 0
ven    en 0 {vdd}
vpd    pd 0 0
xbias  vdd vss iref en vcm nbias pbias nbiasr  lact_bias
xref   vdd vss nbias pbias pd vref  lact_reference
ivcm   0 vcml dc 0
vvcm   vcml vcm 0

vbase  base 0 dc 0.25 ac 0
rsrc   base ramp 10meg
xcaps  u1 u2 u3 u4 ramp vss  lact_caps
ru1    u1 vss 1
ru2    u2 vss 1
ru3    u3 vss 1
ru4    u4 vss 1
vclr   clr 0 PWL(0 {vdd} 10n {vdd} 12n 0)
vclk   clk 0 PULSE(0 {vdd} 20n 5n 5n 100n 1u)
xrep   vdd vss vss ramp vss vss vdd pd  lact_replica
xpre   vdd vss ramp vref prp prn nbias pbias pd  lact_preamp
xlat   vdd vss prp prn clk clr q qb  lact_latch
cq     q 0 5f
cqb    qb 0 5f

.control
set num_threads=1
save v(q) v(vref) v(vcm) v(iref) v(base) v(ramp) i(viref) i(vvcm)
op
let vref_v = v(vref)
let iref_v = v(iref)
let iref_a = i(viref)
let vcm_v = v(vcm)
let vcm_a = i(vvcm)
print vref_v iref_v iref_a vcm_v vcm_a
let half = 0.5 * {vdd}
set vhalf = $&half
let edge = vref_v - 0.015
set lo = $&edge
let edge = vref_v + 0.015
set hi = $&edge
{ramp_levels()[0]}alter ivcm dc = 1u
op
let vcm_step_v = v(vcm)
let vcm_step_a = i(vvcm)
print vcm_step_v vcm_step_a
alter ivcm dc = 0

* ramp node at five levels up to vref, seen through the 10 MOhm feed
alter vbase acmag = 1
{ramp_levels()[1]}alter vbase acmag = 0

alter vbase dc = $lo
tran 0.05n 50n 0 0.05n
meas tran q_low find v(q) at=45n
alter vbase dc = $hi
tran 0.05n 50n 0 0.05n
meas tran q_high find v(q) at=45n
repeat 12
  let mid = ($lo + $hi) / 2
  set mid = $&mid
  alter vbase dc = $mid
  tran 0.05n 50n 0 0.05n
  meas tran q_end find v(q) at=45n
  if q_end > $vhalf
    set hi = $mid
  else
    set lo = $mid
  end
end
let trip = ($lo + $hi) / 2
echo "trip_v = $&trip"
set trip = $&trip
alter vbase dc = $trip
op
let trip_ramp_v = v(ramp)
print trip_ramp_v
.endc
.end
"""


def comparator(work, vdd):
    log = run(work, "comparator", comparator_deck(work, vdd))
    vref = measured(log, "vref_v")
    if not 0.1 < vref < 0.6:
        raise BenchError(f"comparator: vref of {vref:g} V is not a running reference")
    if measured(log, "q_low") > vdd / 2 or measured(log, "q_high") < vdd / 2:
        raise BenchError("comparator: the trip point lies outside vref +/- 15 mV")
    iref_v, iref_a = measured(log, "iref_v"), measured(log, "iref_a")
    vcm, vcm_a = measured(log, "vcm_v"), measured(log, "vcm_a")
    vcm_step, vcm_step_a = measured(log, "vcm_step_v"), measured(log, "vcm_step_a")
    if iref_a <= 0 or vcm_step_a == vcm_a:
        raise BenchError("comparator: iref or the vcm load step did not flow")
    return {
        "cramp": sum(measured(log, f"cramp_{step}_f") for step in range(RAMP_LEVELS)) / RAMP_LEVELS,
        "nvtref": vref / (4 * math.log(8)),
        "vos": measured(log, "trip_ramp_v") - vref,
        "riref": iref_v / iref_a,
        "vcm0": vcm,
        "rvcm": abs((vcm_step - vcm) / (vcm_step_a - vcm_a)),
    }


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

CAP_PINS = ["c1p", "c1n", "c2p", "c2n", "crep"]


def capacitors(work):
    sources = "\n".join(f"v{pin} {pin} 0 dc 0 ac 0" for pin in CAP_PINS)
    steps = []
    for pin in CAP_PINS:
        steps += [f"alter v{pin} acmag = 1", f"ac lin 1 {INJECTION_HZ:g} {INJECTION_HZ:g}",
                  f"let cap_{pin} = -imag(i(v{pin})) / (2 * pi * {INJECTION_HZ:g})",
                  f"print cap_{pin}", f"alter v{pin} acmag = 0"]
    deck = f"""* LACT model parameters from the capacitor array
{includes(work, core_only=True)}
{sources}
xcaps c1p c1n c2p c2n crep 0  lact_caps
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""
    log = run(work, "caps", deck)
    values = {pin: measured(log, f"cap_{pin}") for pin in CAP_PINS}
    for pin, value in values.items():
        if not 1e-12 < value < 100e-12:
            raise BenchError(f"caps: {pin} measures {value:g} F")
    return values


# ----------------------------------------------------------------------------
# DAC, integrators and output stage
# ----------------------------------------------------------------------------

def stage_deck(work, vdd, code, first_input, control):
    """Bias, buffers and DAC at a code, with an ammeter on every DAC output,
    feeding both integrators, the output stage, the capacitor array and the
    replica. The first integrator takes ideal input currents; every other
    block sees its own next stage."""
    logic = [f"vc{index} c{index} 0 {vdd * bit}" for index, bit in enumerate(bits(code))]
    # ramps running into the closed reset switch, comparator on
    logic += [f"vrsti rsti 0 {vdd}", f"vruni runi 0 {vdd}", "vfirei firei 0 0", "vboosti boosti 0 0",
              "vpdi pdi 0 0", f"ven en 0 {vdd}"]
    ammeters = "\n".join(f"vq{net} q{net} {net} 0" for _, net in OUTPUTS)
    dac_outputs = " ".join(f"q{net}" for _, net in OUTPUTS if net != "rep") + " qrep"
    return f"""* LACT model parameters from the DAC, integrators and output stage
{includes(work, core_only=True)}
{supplies(vdd)}{chr(10).join(logic)}
xbias  vdd vss iref en vcm nbias pbias nbiasr  lact_bias
xbuf   vdd vss c0 c1 c2 c3 c4 c5 rsti runi firei boosti pdi
+      d0 d1 d2 d3 d4 d5 b0b b1b b2b b3b b4b b5b rst run runb fire boost pd  lact_buffer
xdac   vdd vss en nbias boost pd d0 d1 d2 d3 d4 d5 b0b b1b b2b b3b b4b b5b
+      {dac_outputs}  lact_dac
{ammeters}

{first_input}
vj1p   j1p a1p 0
vj1n   j1n a1n 0
xint1  vdd vss a1p a1n e1p e1n k2p k2p k2n k2n o1fp o1gp o1fn o1gn o1x o1b pbias en  lact_integrator
vk2p   k2p a2p 0
vk2n   k2n a2n 0
xint2  vdd vss a2p a2n e2p e2n q2pa q2pb q2na q2nb o2fp o2gp o2fn o2gn o2x o2b pbias en  lact_integrator
v2pa   q2pa outn 0
v2pb   q2pb sinkp 0
v2na   q2na outp 0
v2nb   q2nb sinkn 0
xout   vdd vss sinkp sinkn outp outn vcm  lact_output
xcaps  e1p e1n e2p e2n ramp vss  lact_caps
xrep   vdd vss rep ramp rst run runb pd  lact_replica

* gate holds and cap-node injections for the admittance runs
ch1p   o1gp 0 1e-18
ch1n   o1gn 0 1e-18
ch2p   o2gp 0 1e-18
ch2n   o2gn 0 1e-18
ij1p   0 e1p dc 0 ac 0
ij1n   e1n 0 dc 0 ac 0
ij2p   0 e2p dc 0 ac 0
ij2n   e2n 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
{control}
.endc
.end
"""


def print_outputs(step):
    lines = [f"let {name}_{step} = i(vq{net})" for name, net in OUTPUTS]
    lines.append("print " + " ".join(f"{name}_{step}" for name, _ in OUTPUTS))
    return "\n".join(lines)


def dac_weights(work, vdd):
    # The first integrator's inputs carry a copy of its own IX, near the
    # split's idle current, so the DAC sees its loads as in operation.
    first_input = "f1p    vdd j1p vqo1x 1\nf1n    vdd j1n vqo1x 1"
    steps = []
    for step, code in enumerate(ONE_HOT):
        steps += [f"alter vc{index} dc = {vdd * bit}" for index, bit in enumerate(bits(code))]
        steps += ["op", print_outputs(step)]
    log = run(work, "dac", stage_deck(work, vdd, 0, first_input, "\n".join(steps)))
    weights = {}
    for name, _ in OUTPUTS:
        currents = {code: measured(log, f"{name}_{step}") for step, code in enumerate(ONE_HOT)}
        try:
            weights[name] = bit_weights(currents)
        except MeasurementError as problem:
            raise BenchError(f"dac {name}: {problem}") from None
    return weights


def dac_parameters(weights):
    values = {}
    for name, (base, bit_values) in weights.items():
        values[f"{name}_0"] = base
        values.update({f"{name}_w{index}": weight for index, weight in enumerate(bit_values)})
    return values


def input_path(work, vdd, code):
    """RGC pair and split into the first integrator, from the pads: the
    response, the input resistance and the split's idle current."""
    logic = static_logic(vdd, code)
    deck = f"""* LACT model parameters from the input path at code {code}
{includes(work, core_only=True)}
{supplies(vdd)}{inputs("dc 0 ac 1")}{logic}
xbias  vdd vss iref en vcm nbias pbias nbiasr  lact_bias
xbuf   vdd vss c0 c1 c2 c3 c4 c5 rsti runi firei boosti pdi
+      d0 d1 d2 d3 d4 d5 b0b b1b b2b b3b b4b b5b rst run runb fire boost pd  lact_buffer
xdac   vdd vss en nbias boost pd d0 d1 d2 d3 d4 d5 b0b b1b b2b b3b b4b b5b
+      o1fp o1gp o1fn o1gn qo1x o1b o2fp o2gp o2fn o2gn o2x o2b rep  lact_dac
vqo1x  qo1x o1x 0
xrgcp  vdd vss inp vcm rgcp ampp ampp nbiasr pbias  lact_rgc
xrgcn  vdd vss inn vcm rgcn ampn ampn nbiasr pbias  lact_rgc
xsplit vdd vss rgcp rgcn s1n s1p o1x  lact_split
vs1n   s1n a1n 0
vs1p   s1p a1p 0
xint1  vdd vss a1p a1n e1p e1n k2p k2p k2n k2n o1fp o1gp o1fn o1gn o1x o1b pbias en  lact_integrator
vk2p   k2p 0 {vdd / 2}
vk2n   k2n 0 {vdd / 2}
xcaps  e1p e1n e2p e2n ramp vss  lact_caps
re2p   e2p vss 1
re2n   e2n vss 1
rramp  ramp vss 1
rrep   rep vdd 1
routp  outp vss 1
routn  outn vss 1
.control
set num_threads=1
set wr_singlescale
op
let iq_a = (i(vs1p) + i(vs1n)) / 2
let ix_a = i(vqo1x)
print iq_a ix_a
ac {SWEEP}
let pads = v(inp) - v(inn)
let split = i(vs1n) - i(vs1p)
wrdata input.txt pads split
.endc
.end
"""
    log = run(work, "input", deck)
    iq, ix = measured(log, "iq_a"), measured(log, "ix_a")
    freq, (pads, split) = read_complex(f"{work}/input.txt", count=2, single_scale=True)
    response = split / pads
    if response[0].real <= 0 or iq <= 0 or ix <= 0:
        raise BenchError("input: the path does not conduct, or its sign is reversed")
    try:
        conductance, numerator, denominator = simplest_fit(freq, response, INPUT_FORMS, FIT_BAND,
                                                           FIT_TOLERANCE)
    except MeasurementError as problem:
        raise BenchError(f"input path: {problem}") from None
    numerator, denominator = list(numerator), list(denominator)

    # The model's section needs every denominator term positive, so a
    # lower-order fit takes far poles at 100 MHz to fill its order.
    while denominator[-1] == 0:
        order = denominator.index(0.0)
        tau = 1 / (2 * math.pi * 100e6)
        denominator = [value + (tau * denominator[index - 1] if index else 0.0)
                       for index, value in enumerate(denominator[:order + 1])] + denominator[order + 1:]
    return {
        "rin": 1 / conductance,
        "kq": iq / ix,
        "in_b1": numerator[1], "in_b2": numerator[2],
        "in_a1": denominator[1], "in_a2": denominator[2], "in_a3": denominator[3],
    }, iq


def fit(freq, response, form, what):
    try:
        return rational_fit(freq, response, form[0], form[1], FIT_BAND, FIT_TOLERANCE)
    except MeasurementError as problem:
        raise BenchError(f"{what}: {problem}") from None


def injections():
    """Each integrator's capacitor nodes driven alone at INJECTION_HZ, for the
    admittance y1 or y2 that gives its conductance and capacitance."""
    lines = []
    for index in (1, 2):
        if index == 2:
            lines += ["alter @ij1p[acmag] = 0", "alter @ij1n[acmag] = 0"]
        lines += [f"alter @ij{index}p[acmag] = {SIDE_AC}", f"alter @ij{index}n[acmag] = {SIDE_AC}",
                  f"ac lin 1 {INJECTION_HZ:g} {INJECTION_HZ:g}",
                  f"let y{index} = {2 * SIDE_AC} / (v(e{index}p) - v(e{index}n))",
                  f"let y{index}_re = real(y{index})", f"let y{index}_im = imag(y{index})",
                  f"print y{index}_re y{index}_im"]
    return "\n".join(lines) + "\n"


def integrators(work, vdd, code, iq):
    first_input = (f"i1p    vdd j1p dc {iq:.6g} ac {SIDE_AC}\n"
                   f"i1n    vdd j1n dc {iq:.6g} ac {SIDE_AC} 180")
    control = f"""op
{print_outputs("code")}
print @clp[capacitance]
ac {SWEEP}
let in1 = i(vj1p) - i(vj1n)
let gate1 = v(o1gp) - v(o1gn)
let cap1 = v(e1p) - v(e1n)
let out1 = i(vk2p) - i(vk2n)
let gate2 = v(o2gp) - v(o2gn)
let cap2 = v(e2p) - v(e2n)
let out2 = i(v2pa) + i(v2pb) - i(v2na) - i(v2nb)
let vout = v(outp) - v(outn)
wrdata stages.txt in1 gate1 cap1 out1 gate2 cap2 out2 vout
alter ch1p = 1
alter ch1n = 1
alter ch2p = 1
alter ch2n = 1
alter @i1p[acmag] = 0
alter @i1n[acmag] = 0
{injections()}"""
    log = run(work, "stages", stage_deck(work, vdd, code, first_input, control))
    at_code = {name: measured(log, f"{name}_code") for name, _ in OUTPUTS}
    load = measured(log, "@clp[capacitance]")
    freq, (in1, gate1, cap1, out1, gate2, cap2, out2, vout) = read_complex(
        f"{work}/stages.txt", count=8, single_scale=True)
    admittances = [complex(measured(log, f"y{index}_re"), measured(log, f"y{index}_im"))
                   for index in (1, 2)]
    return at_code, load, freq, (in1, gate1, cap1, out1, gate2, cap2, out2, vout), admittances


def signal_parameters(work, vdd, code, caps, iq):
    at_code, load, freq, waves, admittances = integrators(work, vdd, code, iq)
    in1, gate1, cap1, out1, gate2, cap2, out2, vout = waves
    values = {}
    stages = [(1, in1, gate1, cap1, out1, ("c1p", "c1n")), (2, out1, gate2, cap2, out2, ("c2p", "c2n"))]
    for index, source, gate, cap, out, pins in stages:
        ix, ib = at_code[f"ix{index}"], at_code[f"ib{index}"]
        ia = (at_code[f"ia{index}p"] + at_code[f"ia{index}n"]) / 2
        iag = (at_code[f"iag{index}p"] + at_code[f"iag{index}n"]) / 2
        gain = (out[0] / source[0]).real
        try:
            conductance, capacitance = conductance_capacitance(INJECTION_HZ, admittances[index - 1])
        except MeasurementError as problem:
            raise BenchError(f"integrator {index}: {problem}") from None
        if gain <= 0 or conductance <= 0:
            raise BenchError(f"integrator {index}: gain {gain:g} and conductance {conductance:g} S")
        _, *drive = fit(freq, gate / source, DRIVE_FORM, f"integrator {index} drive")
        try:
            _, *mirror = simplest_fit(freq, out / cap, MIRROR_FORMS, MIRROR_BAND, FIT_TOLERANCE)
        except MeasurementError as problem:
            raise BenchError(f"integrator {index} mirror: {problem}") from None
        own = capacitance - (caps[pins[0]] + caps[pins[1]]) / 2
        values.update({
            f"c{index}p": caps[pins[0]] + own, f"c{index}n": caps[pins[1]] + own,
            f"cnode{index}": own,
            f"nvt{index}": ix / conductance,
            f"ka{index}": gain * ix / (ia * iag / ib),
            f"gain{index}": gain,
            f"dr{index}_b1": drive[0][1], f"dr{index}_b2": drive[0][2],
            f"dr{index}_a1": drive[1][1], f"dr{index}_a2": drive[1][2], f"dr{index}_a3": drive[1][3],
            f"mi{index}_b1": mirror[0][1], f"mi{index}_b2": mirror[0][2],
            f"mi{index}_a1": mirror[1][1], f"mi{index}_a2": mirror[1][2],
        })

    # Output: the resistor, the load, the sink mirror's pole and its share
    impedance = vout / (-out2)
    rout, numerator, denominator = fit(freq, impedance, OUTPUT_FORM, "output stage")
    try:
        tsink, rc, ksink = output_stage(numerator, denominator)
    except MeasurementError as problem:
        raise BenchError(str(problem)) from None
    total = rc / rout
    if rout <= 0 or total <= load:
        raise BenchError(f"output: R {rout:g} Ohm, node {total:g} F against a load of {load:g} F")
    values.update({"rout": rout, "tsink": tsink, "ksink": ksink, "cout": total - load})
    return values, at_code


# ----------------------------------------------------------------------------
# Model decks
# ----------------------------------------------------------------------------

def model_card(parameters):
    lines = [f"+ {name}={value:.9g}" for name, value in sorted(parameters.items())]
    return ".model lactm lact\n" + "\n".join(lines)


# Idealised in the source: the replica's reset switch and the latch
IDEALISED = {"grst", "tlatch", "vlatch"}


def model_core(parameters, complete=True):
    """The model card and a lact_core of the model. A complete card must give
    every parameter of the source except the idealised ones, so a name that
    a block deck misspells never falls back to its default."""
    names = model_names()
    card = {name: value for name, value in parameters.items() if name in names}
    missing = sorted(names - IDEALISED - set(card))
    if complete and missing:
        raise BenchError(f"the model card lacks {', '.join(missing)}")
    return f"""{model_card(card)}
.subckt lact_core vdd vss inp inn outp outn vcm iref en
+ c0 c1 c2 c3 c4 c5 rsti runi firei boosti pdi cmp
nmodel vdd vss inp inn outp outn vcm iref en c0 c1 c2 c3 c4 c5 rsti runi firei boosti pdi cmp lactm
.ends lact_core
"""


def model_names():
    """Parameter names declared in the Verilog-A source."""
    text = (ROOT / "model" / "lact.va").read_text()
    names = set()
    for declaration in re.findall(r"parameter\s+real\s+([^;]+);", text):
        for item in declaration.split(","):
            names.add(item.split("=")[0].strip())
    return names


def link_image(work):
    if not IMAGE.is_file():
        raise BenchError(f"{IMAGE} is missing; run make rtl")
    link = Path(work) / IMAGE.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(IMAGE)


def model_includes(work, vdd, parameters, complete=True):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model")
    link_image(work)
    levels = os.path.relpath(LEVELS, Path(work).resolve())
    return f""".param vdd={vdd}
{model_core(parameters, complete)}
.include {levels}
.model lact_ctrl d_cosim simulation="ivlng" sim_args=["{IMAGE.name}"] delay=1n
"""


def model_calibration(work, vdd, parameters):
    # The signal path is measured at the model's own code after this, and
    # takes no part in the ramp or the comparator.
    deck = f"""* LACT model wake and calibration
{model_includes(work, vdd, parameters, complete=False)}
{supplies(vdd)}{inputs("dc 0")}{wake_lines(vdd)}.tran 20n {CALIBRATION_END}
.control
set num_threads=1
save ready code5 code4 code3 code2 code1 code0
run
{code_measures(vdd)}
.endc
.end
"""
    return read_code(run(work, "model_calibrate", deck), vdd, "model calibration: code")


def response(work, vdd, code, name, title, include_lines):
    deck = f"""* LACT {title} at code {code}
{include_lines}
{supplies(vdd)}{inputs("dc 0 ac 1")}{static_logic(vdd, code)}{CORE}
.control
set num_threads=1
set wr_singlescale
ac {SWEEP}
let h = v(outp) - v(outn)
wrdata {name}.txt h
.endc
.end
"""
    run(work, name, deck)
    freq, (values,) = read_complex(f"{work}/{name}.txt", count=1, single_scale=True)
    return freq, values


def model_response(work, vdd, code, parameters):
    return response(work, vdd, code, "model_ac", "model response", model_includes(work, vdd, parameters))


def transistor_response(work, vdd, code):
    return response(work, vdd, code, "transistor_ac", "core response", includes(work, core_only=True))


def extract_and_calibrate(work, vdd):
    """Calibration parameters, the model's code, then the signal path at it."""
    parameters = comparator(work, vdd)
    caps = capacitors(work)
    parameters["crep"] = parameters["cramp"]
    parameters["crep_drawn"] = caps["crep"]
    weights = dac_weights(work, vdd)
    parameters.update(dac_parameters(weights))

    code = model_calibration(work, vdd, parameters)

    path, iq = input_path(work, vdd, code)
    parameters.update(path)
    signal, at_code = signal_parameters(work, vdd, code, caps, iq)
    parameters.update(signal)
    for name, (base, bit_values) in weights.items():
        expected = dac_current(base, bit_values, code)
        if abs(at_code[name] / expected - 1) > 0.01:
            raise BenchError(f"dac {name}: {at_code[name]:g} A at code {code} against {expected:g} A "
                             f"from the bit weights")
    return code, parameters


UNITS = {"nvtref": ("nvt_ref_mv", 1e3), "vos": ("offset_mv", 1e3), "crep": ("cramp_pf", 1e12), "crep_drawn": ("crep_pf", 1e12),
         "rin": ("rin_kohm", 1e-3), "kq": ("split_idle_per_ix", 1), "rout": ("rout_kohm", 1e-3),
         "cout": ("cout_pf", 1e12), "tsink": ("sink_pole_mhz", None), "ksink": ("sink_share", 1),
         "c1p": ("c1p_pf", 1e12), "c1n": ("c1n_pf", 1e12), "c2p": ("c2p_pf", 1e12),
         "c2n": ("c2n_pf", 1e12), "cnode1": ("cnode1_pf", 1e12), "cnode2": ("cnode2_pf", 1e12),
         "nvt1": ("nvt1_mv", 1e3), "nvt2": ("nvt2_mv", 1e3), "ka1": ("ka1", 1), "ka2": ("ka2", 1),
         "gain1": ("gain1", 1), "gain2": ("gain2", 1), "vcm0": ("vcm_mv", 1e3)}


def report(parameters, code):
    figures = {}
    for name, (label, scale) in UNITS.items():
        value = parameters[name]
        figures[label] = 1 / (2 * math.pi * value) / 1e6 if scale is None else value * scale
    for name, _ in OUTPUTS:
        figures[f"{name}_ua"] = dac_current(parameters[f"{name}_0"],
                                            [parameters[f"{name}_w{index}"] for index in range(6)],
                                            code) * 1e6
    figures["irep_lsb_na"] = parameters["irep_w0"] * 1e9
    figures["ix1_lsb_na"] = parameters["ix1_w0"] * 1e9
    figures["copy_ratio"] = figures["irep_ua"] / figures["ix1_ua"]
    return figures


def main():
    work = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))

    code, parameters = extract_and_calibrate(work, vdd)
    freq, response = model_response(work, vdd, code, parameters)
    fc_model = cutoff_hz(freq, response)
    freq, response = transistor_response(work, vdd, code)
    fc_transistor = cutoff_hz(freq, response)

    figures = {"fc_err_pct": fc_err_pct(fc_model, fc_transistor), "fc_cal_khz": fc_model / 1e3,
               "code": code, "fc_tr_khz": fc_transistor / 1e3}
    figures.update(report(parameters, code))
    (Path(work) / "model.card").write_text(model_card(parameters) + "\n")
    print_figures(figures)


if __name__ == "__main__":
    bench_entry("model", main)
