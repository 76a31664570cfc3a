#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_swap.py   calibrated cutoff with parameter groups swapped to tt
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

from simulate import ROOT, BenchError, bench_entry, device, measured, run, setting
from model import OUTPUTS, extract_and_calibrate, model_card, model_calibration, model_response, stage_deck
from lact_meas import cutoff_hz, dac_current

REFERENCE = "tt"
REFERENCE_CARD = ROOT / "build" / "model_swap_tt" / "spec" / "model_swap" / REFERENCE / "model.card"

# The controller ramps for four clock periods of 1 us.
RAMP_TIME = 4e-6

TARGET = 200e3

DAC = [f"{name}_{suffix}" for name, _ in OUTPUTS for suffix in ["0"] + [f"w{index}" for index in range(6)]]
INTEGRATOR_CAPS = [("c1p", "cnode1"), ("c1n", "cnode1"), ("c2p", "cnode2"), ("c2n", "cnode2")]


# ----------------------------------------------------------------------------
# Parameter groups
# ----------------------------------------------------------------------------

def taking(names):
    def swap(values, source):
        values.update({name: source[name] for name in names})
    return swap


def mim(values, source):
    for cap, node in INTEGRATOR_CAPS:
        values[cap] = source[cap] - source[node] + values[node]
    values["crep"] = source["crep_drawn"] + values["crep"] - values["crep_drawn"]
    values["crep_drawn"] = source["crep_drawn"]


def integrator_nodes(values, source):
    for cap, node in INTEGRATOR_CAPS:
        values[cap] = values[cap] - values[node] + source[node]
    values["cnode1"], values["cnode2"] = source["cnode1"], source["cnode2"]


def ramp_node(values, source):
    values["crep"] = values["crep_drawn"] + source["crep"] - source["crep_drawn"]


CAPACITANCES = ["c1p", "c1n", "c2p", "c2n", "cnode1", "cnode2", "crep", "crep_drawn"]
DRIVES = [f"dr{index}_{term}" for index in (1, 2) for term in ("b1", "b2", "a1", "a2", "a3")]
MIRRORS = [f"mi{index}_{term}" for index in (1, 2) for term in ("b1", "b2", "a1", "a2")]

GROUPS = [
    ("nvt", "nVT of the reference and of both loops", taking(["nvtref", "nvt1", "nvt2"])),
    ("caps", "every capacitance", taking(CAPACITANCES)),
    ("mim", "MIM of the integrators and the replica", mim),
    ("cnode", "integrator node beside the MIM", integrator_nodes),
    ("cramp", "ramp node beside the MIM", ramp_node),
    ("vos", "comparator offset", taking(["vos"])),
    ("dac", "DAC outputs and copy ratio", taking(DAC)),
    ("input", "input path", taking(["rin", "kq", "in_b1", "in_b2", "in_a1", "in_a2", "in_a3"])),
    ("response", "integrator drive, mirror and loop constant", taking(["ka1", "ka2"] + DRIVES + MIRRORS)),
    ("drive", "charging-gate drive", taking(DRIVES)),
    ("mirror", "output mirrors", taking(MIRRORS)),
    ("output", "output stage and load", taking(["rout", "cout", "tsink"])),
]
TOGETHER = ["nvt", "caps", "vos", "dac", "input", "response", "output"]


def read_card(path):
    try:
        text = path.read_text()
    except OSError:
        raise BenchError(f"{path} is missing; run this bench at {REFERENCE} first (make model-swap)")
    return {name: float(value) for name, value in re.findall(r"^\+\s*(\w+)=(\S+)", text, re.MULTILINE)}


def swapped(base, source, names):
    values = dict(base)
    swaps = {name: swap for name, _, swap in GROUPS}
    for name in names:
        swaps[name](values, source)
    return values


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def current(values, name, code):
    return dac_current(values[f"{name}_0"], [values[f"{name}_w{index}"] for index in range(6)], code)


def continuous_code(values):
    """Code, with a fraction, at which the ramp ends exactly at the trip
    point, between the integer codes on either side."""
    trip = 4 * math.log(8) * values["nvtref"] + values["vos"]
    wanted = values["crep"] * trip / RAMP_TIME
    for code in range(63):
        low, high = current(values, "irep", code), current(values, "irep", code + 1)
        if low <= wanted < high:
            return code + (wanted - low) / (high - low)
    raise BenchError(f"the trip needs {wanted:g} A of replica current, outside the DAC's range")


def copy_trip(values, fraction):
    """Trip code of an exact copy of IX, without the replica's short fixed
    group: the replica's trip moved by its code-0 offset against IX's, both
    in their own mean LSB."""
    def base(name):
        lsb = sum(values[f"{name}_w{index}"] for index in range(6)) / 63
        return values[f"{name}_0"] / lsb

    return fraction + base("irep") - base("ix1")


def at_fraction(values, code):
    """Every DAC output held at its current for a fractional code, as code 0."""
    whole = min(int(code), 62)
    fraction = code - whole
    held = dict(values)
    for name, _ in OUTPUTS:
        low, high = current(values, name, whole), current(values, name, whole + 1)
        held[f"{name}_0"] = low + fraction * (high - low)
        held.update({f"{name}_w{index}": 0.0 for index in range(6)})
    return held


def calibrated(work, vdd, values):
    code = model_calibration(work, vdd, values)
    freq, response = model_response(work, vdd, code, values)
    fc = cutoff_hz(freq, response)
    fraction = continuous_code(values)
    freq, response = model_response(work, vdd, 0, at_fraction(values, fraction))
    return code, fc, fraction, cutoff_hz(freq, response)


# ----------------------------------------------------------------------------
# Charging gate of the first integrator
# ----------------------------------------------------------------------------

# Loop devices of the p side by drain, gate and source
LOOP = [("charge", ("vdl", "iagp", "cp")), ("gate_diode", ("iagp", "iagp", "dp")),
        ("cascode", ("odn", "iagp", "ocn"))]


def charging_devices(work, vdd, code, values):
    """Capacitance from the charging gate to the capacitor node and the
    transconductances at the gate, from the operating point at the code."""
    ix = current(values, "ix1", code)
    first_input = f"i1p    vdd j1p dc {values['kq'] * ix:.6g}\ni1n    vdd j1n dc {values['kq'] * ix:.6g}"
    lines, names = ["op"], []
    for label, nets in LOOP:
        name = device(setting("SIGNOFF_NETLIST"), "lact_integrator", *nets, "nfet_01v8_lvt")
        for quantity in ("id", "gm", "cgg", "cgs", "cgb"):
            lines.append(f"let {label}_{quantity} = @m.xint1.{name}.msky130_fd_pr__nfet_01v8_lvt[{quantity}]")
            names.append(f"{label}_{quantity}")
    lines.append("print " + " ".join(names))
    log = run(work, "charging", stage_deck(work, vdd, code, first_input, "\n".join(lines)))
    figure = {name: measured(log, name) for name in names}

    # Source and body of the charging device are both the capacitor node.
    coupling = -(figure["charge_cgs"] + figure["charge_cgb"])
    return {
        "charge_coupling_pf": coupling * 1e12,
        "coupling_over_c1_pct": 100 * coupling / values["c1p"],
        "gate_cap_pf": (figure["charge_cgg"] + figure["gate_diode_cgg"] + figure["cascode_cgg"]) * 1e12,
        "gate_diode_gm_per_id": figure["gate_diode_gm"] / figure["gate_diode_id"],
        "charge_id_ua": figure["charge_id"] * 1e6,
        "gm_nvt1_per_id": figure["gate_diode_gm"] / figure["gate_diode_id"] * values["nvt1"],
    }


def drive_gain(values, index, frequency):
    """Magnitude of one integrator's fitted drive and mirror at a frequency."""
    s = 2j * math.pi * frequency
    drive = ((1 + values[f"dr{index}_b1"] * s + values[f"dr{index}_b2"] * s ** 2)
             / (1 + values[f"dr{index}_a1"] * s + values[f"dr{index}_a2"] * s ** 2 + values[f"dr{index}_a3"] * s ** 3))
    mirror = ((1 + values[f"mi{index}_b1"] * s + values[f"mi{index}_b2"] * s ** 2)
              / (1 + values[f"mi{index}_a1"] * s + values[f"mi{index}_a2"] * s ** 2))
    return abs(drive * mirror)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def main():
    work = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    code, own = extract_and_calibrate(work, vdd)
    for name, value in charging_devices(work, vdd, code, own).items():
        print(f"{name} = {value:.5g}")

    # The corner's values pass through the card's text as tt's do, so both
    # carry the same rounding.
    card = Path(work) / "model.card"
    card.write_text(model_card(own) + "\n")
    own = read_card(card)
    reference = own if corner == REFERENCE else read_card(REFERENCE_CARD)
    for index in (1, 2):
        print(f"drive{index}_at_{TARGET / 1e3:g}k = {drive_gain(own, index, TARGET):.5g}")

    cases = [("corner", own)]
    if corner != REFERENCE:
        cases += [("reference", reference), ("together", swapped(own, reference, TOGETHER))]
        cases += [(f"to_tt_{name}", swapped(own, reference, [name])) for name, _, _ in GROUPS]
        cases += [(f"from_corner_{name}", swapped(reference, own, [name])) for name, _, _ in GROUPS]

    results = {}
    for label, values in cases:
        results[label] = calibrated(work, vdd, values)
        code, fc, fraction, fc_fraction = results[label]
        if code != math.floor(fraction):
            print(f"{label}_code_off = {code - fraction:.3f}")
        print(f"{label}_code = {code}")
        print(f"{label}_fc_khz = {fc / 1e3:.6g}")
        print(f"{label}_fraction = {fraction:.4f}")
        print(f"{label}_fc_cont_khz = {fc_fraction / 1e3:.6g}")
        trip = copy_trip(values, fraction)
        print(f"{label}_copy_trip = {trip:.4f}")
        print(f"{label}_rounding = {code - trip:.4f}")

    if corner == REFERENCE:
        return
    base, tt = results["corner"][3], results["reference"][3]
    print(f"error_cont_pct = {100 * (base / tt - 1):.4g}")
    rows = ["| group | corner with the group at tt, kHz | share, % | tt with the group at the corner, kHz "
            "| share, % |", "|---|---|---|---|---|"]
    for name, about, _ in GROUPS:
        forward, backward = results[f"to_tt_{name}"][3], results[f"from_corner_{name}"][3]
        share, back_share = 100 * (base - forward) / tt, 100 * (backward - tt) / tt
        print(f"share_{name}_pct = {share:.4g}")
        print(f"back_share_{name}_pct = {back_share:.4g}")
        rows.append(f"| {about} | {forward / 1e3:.1f} | {share:+.2f} | {backward / 1e3:.1f} | {back_share:+.2f} |")
    (Path(work) / "swap.md").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    bench_entry("model_swap", main)
