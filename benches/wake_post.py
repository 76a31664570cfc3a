#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake_post.py   power-down, settling, power and code from the wake run
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lact_meas import MeasurementError, read_real, settling_time, worst  # noqa: E402

COLD_WINDOW    = (-5e-6, -0.5e-6)   # before the first wake
SLEEP_WINDOW   = (20e-6, 30e-6)     # after en falls
ENABLED_WINDOW = (1.5e-6, 10.5e-6)  # after the first ready
FINAL_WINDOW   = 2e-6
CODE_LEAD      = 0.5e-6             # code read this long before en falls
WEIGHTS        = (32, 16, 8, 4, 2, 1)


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def mean_over(time, signal, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples between {window[0]:g} and {window[1]:g} s")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def ready_time(time, ready, vdd, after=None):
    high = ready > vdd / 2
    if after is not None:
        high &= time >= after
    rising = np.nonzero(high)[0]
    if rising.size == 0:
        raise MeasurementError("ready never rose" if after is None else f"ready never rose after {after:g} s")
    return float(time[rising[0]])


def enable_edges(time, en, vdd):
    """Times of the first rise, the fall and the second rise of en."""
    level = (np.asarray(en) > vdd / 2).astype(int)
    steps = np.diff(level)
    rises = time[1:][steps == 1]
    falls = time[1:][steps == -1]
    if level[0] != 0 or rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasurementError(f"en must start low, then rise, fall and rise again; saw {rises.size} rises "
                               f"and {falls.size} falls")
    return float(rises[0]), float(falls[0]), float(rises[1])


def code_at(time, levels, vdd, moment):
    """Code on the six pins (code5 first) at one moment."""
    if len(levels) != 6:
        raise MeasurementError(f"{len(levels)} code pins, six expected")
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:g} s lies outside the record")
    code = 0
    for weight, level in zip(WEIGHTS, levels):
        fraction = float(np.interp(moment, time, level)) / vdd
        if not np.isfinite(fraction) or 0.1 < fraction < 0.9:
            raise MeasurementError(f"a code pin sits at {fraction:.2f} of vdd at {moment:g} s")
        code += weight * (fraction > 0.5)
    return code


def final_code_time(time, pd, vdd, wake):
    """Rise of the controller's pd that marks the final code: pd is high at
    wake, falls when the bias wait starts and rises with the last decision."""
    high = np.asarray(pd) > vdd / 2
    steps = np.diff(high.astype(int))
    falls = np.nonzero((steps == -1) & (time[1:] >= wake))[0]
    if falls.size == 0:
        raise MeasurementError("pd never fell after the wake")
    rises = np.nonzero((steps == 1) & (np.arange(steps.size) > falls[0]))[0]
    if rises.size == 0:
        raise MeasurementError("pd never rose after the bias wait")
    return float(time[rises[0] + 1])


def enabled_power(time, supply, vdd, wake, final_code, ready):
    """Mean supply power over the search and after ready, and the larger."""
    if not wake < final_code <= ready:
        raise MeasurementError(f"the final code at {final_code:g} s must lie between the wake at {wake:g} s "
                               f"and ready at {ready:g} s")
    search = mean_over(time, supply, (wake, final_code)) * vdd
    after = mean_over(time, supply, (ready + ENABLED_WINDOW[0], ready + ENABLED_WINDOW[1])) * vdd
    return search, after, worst([search, after])


def power_down_na(time, supply, wake, sleep, second_wake):
    """Cold and after-sleep supply currents in nA, and the larger of the two."""
    if sleep + SLEEP_WINDOW[1] > second_wake:
        raise MeasurementError("the sleep window runs past the second wake")
    cold = mean_over(time, supply, (wake + COLD_WINDOW[0], wake + COLD_WINDOW[1])) * 1e9
    after = mean_over(time, supply, (sleep + SLEEP_WINDOW[0], sleep + SLEEP_WINDOW[1])) * 1e9
    return cold, after, worst([cold, after])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasurementError("SIGNOFF_VDD is not set")

    time, (diff, ready, supply, en, pd) = read_real(work / "wake_out.txt", count=5, single_scale=True)
    wake, sleep, second_wake = enable_edges(time, en, vdd)

    cold, after, larger = power_down_na(time, supply, wake, sleep, second_wake)
    print(f"pd_cold_na = {cold:.6g}")
    print(f"pd_sleep_na = {after:.6g}")
    print(f"pd_na = {larger:.6g}")

    t_ready = ready_time(time, ready, vdd, after=wake)
    if t_ready >= sleep:
        raise MeasurementError("ready did not rise before en fell")
    if t_ready + ENABLED_WINDOW[1] > sleep:
        raise MeasurementError("the enabled window runs past the fall of en")
    # The DAC lines run at full current until the final code, so the search
    # can draw more than the settled filter.
    search, after, larger = enabled_power(time, supply, vdd, wake, final_code_time(time, pd, vdd, wake), t_ready)
    print(f"search_uw = {search * 1e6:.6g}")
    print(f"after_ready_uw = {after * 1e6:.6g}")
    print(f"after_ready_ua = {after / vdd * 1e6:.6g}")
    print(f"on_uw = {larger * 1e6:.6g}")

    first = time < sleep
    settled = settling_time(time[first], diff[first], wake, band=0.01, average=FINAL_WINDOW)
    print(f"ready_us = {(t_ready - wake) * 1e6:.6g}")
    print(f"settle_us = {max(t_ready - wake, settled) * 1e6:.6g}")
    # A conversion started on ready must already see the settled output
    print(f"late_settle_us = {max(0.0, settled - (t_ready - wake)) * 1e6:.6g}")

    code_time, levels = read_real(work / "wake_code.txt", count=6, single_scale=True)
    code = code_at(code_time, levels, vdd, sleep - CODE_LEAD)
    second_ready = ready_time(time, ready, vdd, after=second_wake)
    code_second = code_at(code_time, levels, vdd, code_time[-1])
    if second_ready >= code_time[-1]:
        raise MeasurementError("the run ends before the second ready")
    print(f"code = {code}")
    print(f"code_second = {code_second}")
    print(f"code_change = {abs(code_second - code)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"wake_post: {problem}", file=sys.stderr)
        sys.exit(1)
