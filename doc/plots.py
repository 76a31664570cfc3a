#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   datasheet plots from the last sign-off run
# ----------------------------------------------------------------------------
"""Writes doc/lact_response.png and doc/lact_wake.png.

Run after `make signoff`; it reads the waveforms that the cal and wake
benches left in build/signoff/lact/spec at each corner.
"""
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
    time, (diff, ready, _, enable) = read_real(RUNS / "wake" / "tt" / "wake_out.txt", count=4,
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


if __name__ == "__main__":
    response()
    wake()
