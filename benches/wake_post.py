#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake_post.py   settling and ramp start error from the wake run
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lact_meas import MeasurementError, read_real, settling_time, worst  # noqa: E402

WAKE_AT = 10e-6
FINAL_WINDOW = 2e-6
POWER_DOWN_WINDOW = (5e-6, 9.5e-6)
ENABLED_WINDOW = (66e-6, 73e-6)


def mean_over(time, signal, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples between {window[0]:g} and {window[1]:g} s")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def ready_time(time, ready, vdd):
    high = np.nonzero(ready > vdd / 2)[0]
    if high.size == 0:
        raise MeasurementError("ready never rose")
    return float(time[high[0]])


def run_intervals(time, run, vdd):
    level = run > vdd / 2
    edges = np.diff(level.astype(int))
    starts = time[1:][edges == 1]
    stops = time[1:][edges == -1]
    if starts.size != 6 or stops.size != 6:
        raise MeasurementError(f"{starts.size} ramps started and {stops.size} ended, six expected")
    return list(zip(starts, stops))


def mean_current(time, copy, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"too few points on the ramp between {start:g} and {stop:g} s")
    return float(np.trapezoid(copy[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def ramp_start_error_pct(time, copy, run, vref, vdd):
    """Worst error, over the six ramps, of the replica current at the start of a ramp
    against its value at the end, and of vref during a ramp against its final value."""
    intervals = run_intervals(time, run, vdd)
    vref_final = float(np.interp(intervals[-1][1], time, vref))
    if vref_final <= 0:
        raise MeasurementError("vref is not positive at the last ramp")
    errors = []
    for start, stop in intervals:
        length = stop - start
        early = mean_current(time, copy, start + 0.05 * length, start + 0.15 * length)
        late = mean_current(time, copy, stop - 0.15 * length, stop - 0.05 * length)
        if late <= 0:
            raise MeasurementError("no replica current at the end of a ramp")
        inside = (time >= start) & (time <= stop)
        vref_error = np.max(np.abs(vref[inside] / vref_final - 1.0))
        errors.append(100.0 * max(abs(early / late - 1.0), float(vref_error)))
    return worst(errors)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasurementError("SIGNOFF_VDD is not set")

    time, (diff, ready, supply) = read_real(work / "wake_out.txt", count=3, single_scale=True)
    if time[-1] < ENABLED_WINDOW[1]:
        raise MeasurementError(f"the run ends at {time[-1]:g} s, before the enabled window")
    print(f"pd_na = {mean_over(time, supply, POWER_DOWN_WINDOW) * 1e9:.6g}")
    print(f"on_uw = {mean_over(time, supply, ENABLED_WINDOW) * vdd * 1e6:.6g}")
    t_ready = ready_time(time, ready, vdd)
    settled = settling_time(time, diff, WAKE_AT, band=0.01, average=FINAL_WINDOW)
    print(f"ready_us = {(t_ready - WAKE_AT) * 1e6:.6g}")
    print(f"settle_us = {max(t_ready - WAKE_AT, settled) * 1e6:.6g}")
    # A conversion started on ready must already see the settled output
    print(f"late_settle_us = {max(0.0, settled - (t_ready - WAKE_AT)) * 1e6:.6g}")

    _, levels = read_real(work / "wake_code.txt", count=6, single_scale=True)
    code = 0
    for weight, level in zip((32, 16, 8, 4, 2, 1), levels):
        fraction = level[-1] / vdd
        if 0.1 < fraction < 0.9:
            raise MeasurementError(f"a code pin ends at {fraction:.2f} of vdd")
        code += weight * (fraction > 0.5)
    print(f"code = {code}")

    time, (copy, run, vref) = read_real(work / "wake_ramp.txt", count=3, single_scale=True)
    print(f"ramp_start_err_pct = {ramp_start_error_pct(time, copy, run, vref, vdd):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"wake_post: {problem}", file=sys.stderr)
        sys.exit(1)
