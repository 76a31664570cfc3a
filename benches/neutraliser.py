#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# neutraliser.py   charging-gate coupling against the neutraliser's
# ----------------------------------------------------------------------------
import re

from simulate import BenchError, bench_entry, device, includes, measured, print_figures, run, setting
import cal

POINTS = ("idle", "peak_up", "peak_down")
NETS = {"xint1": {"cp": "e1p", "cn": "e1n", "gate": "o1gp"},
        "xint2": {"cp": "e2p", "cn": "e2n", "gate": "o2gp"}}


# ----------------------------------------------------------------------------
# Terminal voltages in the core
# ----------------------------------------------------------------------------
# The two THD peaks are taken as DC operating points at plus and minus the
# drive, with half of IX in each input resistor.

def terminal_voltages(work, vdd, code, amplitude):
    steps = []
    for index, level in enumerate((0.0, amplitude, -amplitude)):
        steps += [f"alter vin dc = {level}", "op"]
        for instance, nets in NETS.items():
            names = []
            for label, net in list(nets.items()) + [("vdl", f"{instance}.vdl")]:
                steps.append(f"let {instance}_{label}_{index} = v(xcore.{net})")
                names.append(f"{instance}_{label}_{index}")
            steps.append("print " + " ".join(names))
    deck = f"""* LACT integrator terminal voltages at code {code}
{includes(work, core_only=True)}
{cal.supplies(vdd)}{cal.inputs("dc 0")}{cal.static_logic(vdd, code)}{cal.CORE}
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""
    log = run(work, "terminals", deck)
    return {name: measured(log, name) for name in re.findall(r"^(xint\d_\w+_\d) = ", log, re.MULTILINE)}


# ----------------------------------------------------------------------------
# One-device decks
# ----------------------------------------------------------------------------
# The charging unit keeps its drain at vdl, so its gate current under a
# signal on the source and body is Cgs + Cgb. The neutraliser has drain,
# source and body on the far node, so its gate current is its whole gate
# capacitance at Vds = 0.

def unit(width):
    return (f"L=4 W={width:g} nf=1 ad={width * 0.29:.4g} as={width * 0.29:.4g} "
            f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def coupling(work, name, gate, node, drain, width):
    drain_line = f"vd d 0 {drain}" if drain is not None else ""
    drain_net = "d" if drain is not None else "s"
    deck = f"""* LACT gate coupling of one device
.include {setting("SIGNOFF_HEADER")}
vg g 0 {gate}
vs s 0 dc {node} ac 1
{drain_line}
xm {drain_net} g s s sky130_fd_pr__nfet_01v8_lvt {unit(width)}
.control
set num_threads=1
ac lin 1 100k 100k
let c = abs(imag(i(vg))) / (2 * pi * 100k)
print c
.endc
.end
"""
    return measured(run(work, name, deck), "c")


def neutraliser_width():
    name = device(setting("SIGNOFF_NETLIST"), "lact_integrator", "cn", "iagp", "cn", "nfet_01v8_lvt")
    text = re.sub(r"\n\+", " ", open(setting("SIGNOFF_NETLIST")).read())
    match = re.search(r"^%s\s.*?\bW=([0-9.]+)" % re.escape(name), text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("the neutraliser's width was not found")
    return float(match.group(1))


def main():
    work = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))
    code = cal.calibrate(work, vdd)
    amplitude = cal.drive_amplitude(work, vdd, code)
    volts = terminal_voltages(work, vdd, code, amplitude)
    width = neutraliser_width()

    figures = {"code": code, "neutraliser_w_um": width}
    for instance in NETS:
        for index, point in enumerate(POINTS):
            gate = volts[f"{instance}_gate_{index}"]
            charge = coupling(work, f"charge_{instance}_{point}", gate, volts[f"{instance}_cp_{index}"],
                              volts[f"{instance}_vdl_{index}"], 40)
            neutral = coupling(work, f"neutral_{instance}_{point}", gate, volts[f"{instance}_cn_{index}"],
                               None, width)
            label = f"{instance[1:]}_{point}"
            figures[f"{label}_charge_ff"] = charge * 1e15
            figures[f"{label}_neutral_ff"] = neutral * 1e15
            figures[f"{label}_net_ff"] = (charge - neutral) * 1e15
    print_figures(figures)


if __name__ == "__main__":
    bench_entry("neutraliser", main)
