#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   datasheet plots from the last sign-off run
# ----------------------------------------------------------------------------
"""Writes the datasheet plots in doc/.

Run after `make signoff` and `make model-thd`; it reads what the cal, wake
and model benches left in build/signoff/lact/spec at each corner and sample,
and the table of the THD sweep.
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lact_meas import read_complex, read_real  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "lact" / "spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def printed(folder, name):
    """A figure that a command bench printed as 'name = value'."""
    text = (folder / "command.log").read_text()
    match = re.search(r"^%s = ([-+0-9.eE]+)\s*$" % re.escape(name), text, re.MULTILINE)
    if not match:
        raise SystemExit(f"{folder}: no {name} in command.log")
    return float(match.group(1))


def samples(bench):
    folders = sorted((RUNS / bench).glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not folders:
        raise SystemExit(f"no mismatch samples of {bench} in {RUNS}")
    return folders


def response():
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        freq, (h,) = read_complex(RUNS / "cal" / corner / "ac.txt", count=1, single_scale=True)
        axes.semilogx(freq, 20 * np.log10(np.abs(h)), label=f"{corner}, calibrated")
    freq, (h,) = read_complex(RUNS / "cal" / "tt" / "ac_precal.txt", count=1, single_scale=True)
    axes.semilogx(freq, 20 * np.log10(np.abs(h)), "k--", label="tt, code 32")
    axes.axhline(-3, color="grey", linewidth=0.5)
    axes.axvline(200e3, color="grey", linewidth=0.5)
    axes.set_xlim(1e3, 10e6)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("LACT response after calibration")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lact_response.png")


def wake():
    time, (diff, ready, _, enable, _) = read_real(RUNS / "wake" / "tt" / "wake_out.txt", count=5,
                                                  single_scale=True)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(time * 1e6, diff * 1e3, label="outp - outn")
    axes.plot(time * 1e6, ready / ready.max() * 150, label="ready (scaled)")
    axes.plot(time * 1e6, enable / enable.max() * 120, label="en (scaled)")
    # the search drives the output to its rails; the window shows the settled level
    axes.set_ylim(-200, 200)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("mV")
    axes.set_title("LACT wake, sleep and second wake at tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lact_wake.png")


def swing_before_ready():
    """Range of the differential output from en rising to ready, at each corner."""
    print("| corner | min, mV | max, mV |")
    print("|---|---|---|")
    for corner in CORNERS:
        time, (diff, ready, _, enable, _) = read_real(RUNS / "wake" / corner / "wake_out.txt", count=5,
                                                      single_scale=True)
        start = time[np.argmax(enable > enable.max() / 2)]
        stop = time[np.argmax(ready > ready.max() / 2)]
        if not stop > start:
            raise SystemExit(f"{corner}: ready does not follow en")
        window = (time >= start) & (time < stop)
        print(f"| {corner} | {diff[window].min() * 1e3:.0f} | {diff[window].max() * 1e3:.0f} |")


def calibration():
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    places = np.arange(len(CORNERS))
    before = [printed(RUNS / "cal" / corner, "fc_precal_khz") for corner in CORNERS]
    after = [printed(RUNS / "cal" / corner, "fc_khz") for corner in CORNERS]
    axes.plot(places, before, "o", color="grey", label="code 32, transistors")
    axes.plot(places, after, "s", color="C0", label="calibrated, transistors")
    model = [printed(folder, "fc_cal_khz") for folder in samples("model")]
    cal = [printed(folder, "fc_khz") for folder in samples("cal")]
    axes.plot(np.full(len(cal), len(CORNERS)), cal, "s", color="C0", alpha=0.5)
    axes.plot(np.full(len(model), len(CORNERS) + 1), model, "^", color="C1", alpha=0.5,
              label="calibrated, model")
    axes.axhspan(184, 216, color="C2", alpha=0.1, label="184 to 216 kHz")
    axes.set_xticks(list(places) + [len(CORNERS), len(CORNERS) + 1])
    axes.set_xticklabels(CORNERS + [f"tt, {len(cal)}\nsamples", f"tt, {len(model)}\nsamples"], fontsize=8)
    axes.set_ylabel("cutoff (kHz)")
    axes.set_title("LACT cutoff before and after calibration")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lact_calibration.png")


def noise():
    freq, (density,) = read_real(RUNS / "cal" / "tt" / "noise.txt", count=1, single_scale=True)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.loglog(freq, density * 1e9)
    axes.axvline(200e3, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("LACT input-referred noise at tt, calibrated code (.noise)")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lact_noise.png")


def distortion(folder):
    text = (folder / "command.log").read_text()
    found = sorted((float(khz), float(dbc)) for khz, dbc in
                   re.findall(r"^thd_([0-9.]+)k_dbc = ([-+0-9.eE]+)\s*$", text, re.MULTILINE))
    if not found:
        raise SystemExit(f"{folder}: no THD figures in command.log")
    freq, thd = (np.array(values) for values in zip(*found))
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(freq, thd, "o-", label="model")
    axes.semilogx([50], [printed(RUNS / "cal" / "tt", "thd_dbc")], "s", color="C3", label="transistors")
    axes.axhline(-40, color="grey", linewidth=0.5)
    axes.legend(fontsize=7)
    axes.set_xlabel("input frequency (kHz)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("LACT THD against frequency at tt")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lact_thd.png")


if __name__ == "__main__":
    response()
    wake()
    swing_before_ready()
    calibration()
    noise()
    distortion(ROOT / "build" / "model_thd" / "spec" / "model_thd" / "tt")
