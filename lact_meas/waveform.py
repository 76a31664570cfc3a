# ----------------------------------------------------------------------------
# waveform.py   transient figures: distortion and settling
# ----------------------------------------------------------------------------
import math

import numpy as np

from .errors import MeasurementError, paired

POINTS_PER_PERIOD = 256


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def harmonic_amplitudes(time, signal, f0, harmonics=tuple(range(2, 10)), periods=None, min_periods=3):
    """Fundamental and harmonic amplitudes of a steady tone at f0, over whole
    periods at the end of the record."""
    time, signal = paired(time, signal, "time", "signal", 4)
    if np.iscomplexobj(signal):
        raise MeasurementError("signal must be real")
    if not math.isfinite(f0) or f0 <= 0:
        raise MeasurementError(f"fundamental {f0!r} Hz is not a positive frequency")
    orders = sorted(set(int(order) for order in harmonics))
    if not orders or orders[0] < 2:
        raise MeasurementError(f"harmonic orders must start at 2 or above, got {list(harmonics)}")

    period = 1.0 / f0
    available = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-12)))
    if periods is None:
        periods = available
    if periods < min_periods:
        raise MeasurementError(
            f"{periods} whole periods of {f0:g} Hz used, at least {min_periods} needed "
            f"(the record holds {available})")
    if periods > available:
        raise MeasurementError(f"{periods} periods asked for, the record holds {available}")

    # Uniform grid over the last whole periods, end point excluded
    points = periods * max(POINTS_PER_PERIOD, 4 * orders[-1])
    start = time[-1] - periods * period
    grid = start + np.arange(points) * (periods * period / points)
    samples = np.interp(grid, time, signal.astype(float))
    samples = samples - samples.mean()

    index = np.arange(points)

    def amplitude(order):
        bin_number = order * periods
        if 2 * bin_number >= points:
            raise MeasurementError(f"harmonic {order} lies above the resampled Nyquist limit")
        return abs(np.dot(samples, np.exp(-2j * math.pi * bin_number * index / points))) * 2 / points

    fundamental = amplitude(1)
    if fundamental == 0:
        raise MeasurementError("no signal at the fundamental")
    return fundamental, {order: amplitude(order) for order in orders}


def thd_dbc(time, signal, f0, harmonics=tuple(range(2, 10)), periods=None, min_periods=3):
    """THD of a steady tone at f0 over whole periods at the end of the record, in dBc."""
    fundamental, levels = harmonic_amplitudes(time, signal, f0, harmonics, periods, min_periods)
    distortion = math.sqrt(sum(level ** 2 for level in levels.values()))
    if distortion == 0:
        raise MeasurementError("no harmonic content at all, the record is suspect")
    return float(20.0 * math.log10(distortion / fundamental))


def harmonic_dbc(time, signal, f0, order, periods=None, min_periods=3):
    """One harmonic of a steady tone at f0 against the fundamental, in dBc."""
    fundamental, levels = harmonic_amplitudes(time, signal, f0, (order,), periods, min_periods)
    if levels[order] == 0:
        raise MeasurementError(f"harmonic {order} is exactly zero, the record is suspect")
    return float(20.0 * math.log10(levels[order] / fundamental))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settling_time(time, signal, t_start, band=0.01, final=None, average=0.0, tolerance=None):
    """Time from t_start to the last entry into the band around the final value.

    final defaults to the mean over the last `average` seconds of the record,
    or to the last sample when average is zero. The band is band * |final|
    unless an absolute tolerance is given.
    """
    time, signal = paired(time, signal, "time", "signal", 2)
    if np.iscomplexobj(signal):
        raise MeasurementError("signal must be real")
    signal = signal.astype(float)
    if not time[0] <= t_start < time[-1]:
        raise MeasurementError(
            f"t_start {t_start!r} s lies outside the record {time[0]:g} to {time[-1]:g} s")

    if final is None:
        if average > 0:
            if average >= time[-1] - t_start:
                raise MeasurementError("averaging window reaches back past t_start")
            window = time >= time[-1] - average
            if np.count_nonzero(window) < 2:
                raise MeasurementError("averaging window holds fewer than two samples")
            span = time[window][-1] - time[window][0]
            final = float(np.trapezoid(signal[window], time[window]) / span)
        else:
            final = float(signal[-1])

    if tolerance is None:
        if not 0 < band < 1:
            raise MeasurementError(f"relative band {band!r} must lie between 0 and 1")
        tolerance = band * abs(final)
        if tolerance == 0:
            raise MeasurementError("final value is zero, so a relative band is empty; give a tolerance")
    elif tolerance <= 0:
        raise MeasurementError(f"tolerance {tolerance!r} must be positive")

    # Interpolated value at t_start heads the searched part
    head = float(np.interp(t_start, time, signal))
    later = time > t_start
    times = np.concatenate(([t_start], time[later]))
    values = np.concatenate(([head], signal[later]))

    error = np.abs(values - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        raise MeasurementError("the signal never leaves the band after t_start, so no step was seen")
    last = outside[-1]
    if last == values.size - 1:
        raise MeasurementError("the signal has not settled into the band by the end of the record")

    # Edge crossing between the last sample outside and the first inside
    edge = final + math.copysign(tolerance, values[last] - final)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - t_start)
