# ----------------------------------------------------------------------------
# ramp.py   calibration ramps against their settled bias
# ----------------------------------------------------------------------------
import math

import numpy as np

from .errors import MeasurementError, finite_array, paired

RAMPS = 6
CODE_WEIGHTS = (1, 2, 4, 8, 16, 32)


def _level(signal, vdd):
    return signal > vdd / 2


def _edges(time, signal, vdd):
    """Times of the rising and falling crossings of vdd/2."""
    level = _level(signal, vdd).astype(int)
    step = np.diff(level)
    rises = time[1:][step == 1]
    falls = time[1:][step == -1]
    return rises, falls


def ramp_intervals(time, run, vdd):
    """(start, stop) of each ramp, from the replica's run level."""
    rises, falls = _edges(time, run, vdd)
    if rises.size != RAMPS or falls.size != RAMPS:
        raise MeasurementError(f"{rises.size} ramps started and {falls.size} ended, {RAMPS} expected")
    if np.any(falls <= rises):
        raise MeasurementError("a ramp ends before it starts")
    return list(zip(rises.tolist(), falls.tolist()))


def fire_times(time, fire, intervals, vdd):
    """Rising edge of the latch strobe that follows each ramp."""
    rises, _ = _edges(time, fire, vdd)
    if rises.size != len(intervals):
        raise MeasurementError(f"{rises.size} latch strobes for {len(intervals)} ramps")
    for (start, stop), strobe in zip(intervals, rises):
        if strobe < stop:
            raise MeasurementError(f"a strobe at {strobe:g} s fires before its ramp ends at {stop:g} s")
    return rises.tolist()


def code_at(time, bits, instant, vdd):
    """Code applied at an instant, from six bit levels given LSB first."""
    if len(bits) != len(CODE_WEIGHTS):
        raise MeasurementError(f"{len(bits)} code bits given, six expected")
    code = 0
    for weight, level in zip(CODE_WEIGHTS, bits):
        fraction = float(np.interp(instant, time, level)) / vdd
        if 0.1 < fraction < 0.9:
            raise MeasurementError(f"a code bit sits at {fraction:.2f} of vdd at {instant:g} s")
        code += weight * (fraction > 0.5)
    return code


def ramp_codes(time, bits, intervals, vdd):
    """Trial code held during each ramp, read at its middle."""
    return [code_at(time, bits, 0.5 * (start + stop), vdd) for start, stop in intervals]


def ramp_error_pct(time, copy, run, fire, vref, vdd, settled_copy, settled_vref):
    """Worst error over the six ramps, in percent, of the replica current averaged
    over each ramp and of vref at each strobe, each against its settled value at
    the ramp's own code."""
    time, copy = paired(time, copy, "time", "replica current", 4)
    for name, signal in (("run", run), ("fire", fire), ("vref", vref)):
        paired(time, signal, "time", name, 4)
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"vdd {vdd!r} is not a positive voltage")
    settled_copy = finite_array(settled_copy, "settled replica current", RAMPS)
    settled_vref = finite_array(settled_vref, "settled vref", RAMPS)
    if settled_copy.size != RAMPS or settled_vref.size != RAMPS:
        raise MeasurementError(f"{RAMPS} settled values of each kind are needed")
    if np.any(settled_copy <= 0) or np.any(settled_vref <= 0):
        raise MeasurementError("settled replica current and vref must be positive")

    intervals = ramp_intervals(time, np.asarray(run, float), vdd)
    strobes = fire_times(time, np.asarray(fire, float), intervals, vdd)
    vref = np.asarray(vref, float)
    errors = []
    for index, ((start, stop), strobe) in enumerate(zip(intervals, strobes)):
        inside = (time >= start) & (time < stop)
        if np.count_nonzero(inside) < 3:
            raise MeasurementError(f"too few points on ramp {index + 1}")
        mean = np.trapezoid(copy[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        copy_error = abs(mean / settled_copy[index] - 1.0)
        vref_error = abs(float(np.interp(strobe, time, vref)) / settled_vref[index] - 1.0)
        errors.append(100.0 * max(copy_error, vref_error))
    return float(max(errors))
