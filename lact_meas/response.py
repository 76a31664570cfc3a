# ----------------------------------------------------------------------------
# response.py   frequency-domain figures: cutoff, gain, loop, noise
# ----------------------------------------------------------------------------
import math

import numpy as np

from .errors import MeasurementError, paired

HALF_POWER_DB = -10.0 * math.log10(2.0)


def _positive_frequency(freq, response, minimum=2):
    freq, response = paired(freq, response, "frequency", "response", minimum)
    if freq[0] <= 0:
        raise MeasurementError(f"frequency must be positive, starts at {freq[0]!r}")
    return freq, response


def _gain_db(response, name="response"):
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasurementError(f"{name} is zero at some frequency, gain in dB undefined")
    return 20.0 * np.log10(magnitude)


def _log_crossing(freq, level_db, target_db, what):
    # First downward crossing of target_db, linear in dB against log frequency
    below = np.nonzero(level_db < target_db)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError(f"{what}: no downward crossing of {target_db:.3f} dB in the sweep")
    upper = below[0]
    lower = upper - 1
    span = level_db[upper] - level_db[lower]
    fraction = (target_db - level_db[lower]) / span
    log_f = math.log10(freq[lower]) + fraction * (math.log10(freq[upper]) - math.log10(freq[lower]))
    return 10.0 ** log_f, lower, fraction


# ----------------------------------------------------------------------------
# Closed-loop response
# ----------------------------------------------------------------------------

def dc_gain_db(freq, response):
    freq, response = _positive_frequency(freq, response)
    return float(_gain_db(response[:1])[0])


def cutoff_hz(freq, response, minimum_points=3):
    freq, response = _positive_frequency(freq, response, minimum_points)
    level = _gain_db(response)
    target = level[0] + HALF_POWER_DB
    frequency, _, _ = _log_crossing(freq, level, target, "cutoff")
    return float(frequency)


def gain_db_at(freq, response, frequency):
    freq, response = _positive_frequency(freq, response)
    if not math.isfinite(frequency) or not freq[0] <= frequency <= freq[-1]:
        raise MeasurementError(
            f"{frequency!r} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    level = _gain_db(response)
    return float(np.interp(math.log10(frequency), np.log10(freq), level))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def phase_margin_deg(freq, loop_gain):
    """Phase margin of a return ratio T, given with its feedback sign (T > 0 at DC)."""
    freq, loop_gain = _positive_frequency(freq, loop_gain)
    if not np.iscomplexobj(loop_gain):
        raise MeasurementError("loop gain must be complex to give a phase")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) >= 90.0:
        raise MeasurementError(
            f"loop gain phase at the lowest frequency is {phase[0]:.1f} deg; "
            f"the return ratio must be positive there (check the sign)")
    level = _gain_db(loop_gain, "loop gain")
    if level[0] <= 0:
        raise MeasurementError("loop gain is below 0 dB at the lowest frequency")

    _, lower, fraction = _log_crossing(freq, level, 0.0, "loop gain")
    crossing_phase = phase[lower] + fraction * (phase[lower + 1] - phase[lower])
    return float(180.0 + crossing_phase)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def _power_law_segment(f1, f2, s1, s2):
    if s1 <= 0 or s2 <= 0 or s1 == s2:
        return 0.5 * (s1 + s2) * (f2 - f1)
    exponent = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(exponent + 1.0) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (exponent + 1.0) * ((f2 / f1) ** (exponent + 1.0) - 1.0)


def _log_log_value(freq, power, frequency):
    index = int(np.searchsorted(freq, frequency))
    if index < freq.size and freq[index] == frequency:
        return float(power[index])
    f1, f2 = freq[index - 1], freq[index]
    s1, s2 = power[index - 1], power[index]
    if s1 <= 0 or s2 <= 0:
        return float(s1 + (s2 - s1) * (frequency - f1) / (f2 - f1))
    return float(s1 * (s2 / s1) ** (math.log(frequency / f1) / math.log(f2 / f1)))


def integrated_noise_rms(freq, density, f_low, f_high):
    """rms over f_low..f_high of a density in V/sqrt(Hz), power-law between points."""
    freq, density = _positive_frequency(freq, density)
    if np.iscomplexobj(density):
        raise MeasurementError("noise density must be real")
    density = density.astype(float)
    if np.any(density < 0):
        raise MeasurementError("noise density is negative")
    if not (math.isfinite(f_low) and math.isfinite(f_high)) or f_high <= f_low:
        raise MeasurementError(f"band {f_low!r} to {f_high!r} Hz is empty")

    # A few ppm of slack because the sweep's end points are printed rounded
    slack = 1e-6
    if f_low < freq[0] * (1 - slack) or f_high > freq[-1] * (1 + slack):
        raise MeasurementError(
            f"band {f_low:g} to {f_high:g} Hz is not covered by the sweep "
            f"{freq[0]:g} to {freq[-1]:g} Hz")
    f_low = max(f_low, freq[0])
    f_high = min(f_high, freq[-1])

    power = density ** 2
    inner = (freq > f_low) & (freq < f_high)
    points_f = np.concatenate(([f_low], freq[inner], [f_high]))
    points_s = np.concatenate(([_log_log_value(freq, power, f_low)], power[inner],
                               [_log_log_value(freq, power, f_high)]))
    total = sum(_power_law_segment(points_f[k], points_f[k + 1], points_s[k], points_s[k + 1])
                for k in range(points_f.size - 1))
    return float(math.sqrt(total))
