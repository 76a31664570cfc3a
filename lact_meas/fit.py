# ----------------------------------------------------------------------------
# fit.py   block responses and DAC weights for the model
# ----------------------------------------------------------------------------
import math

import numpy as np

from .errors import MeasurementError, finite_array, paired

CODE_BITS = 6
SK_ITERATIONS = 12


# ----------------------------------------------------------------------------
# Rational fit of a measured response
# ----------------------------------------------------------------------------

def rational_response(freq, numerator, denominator):
    """N(s)/D(s) at freq, coefficients in ascending powers of s."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    top = sum(coefficient * s ** power for power, coefficient in enumerate(numerator))
    bottom = sum(coefficient * s ** power for power, coefficient in enumerate(denominator))
    return top / bottom


def rational_fit(freq, response, zeros, poles, f_max, tolerance=0.02):
    """Fit K (1 + b1 s + ...)/(1 + a1 s + ...) to a response over the sweep up
    to f_max.

    Returns (K, numerator, denominator), the polynomials in ascending powers
    of s, in seconds, each with a constant term of one. The fit fails when a
    pole lies in the right half-plane or when it misses the response by more
    than tolerance anywhere in the band.
    """
    freq, response = paired(freq, response, "frequency", "response", 2)
    if not np.iscomplexobj(response):
        raise MeasurementError("a rational fit needs the complex response")
    if freq[0] <= 0:
        raise MeasurementError(f"frequency must be positive, starts at {freq[0]!r}")
    if int(zeros) != zeros or int(poles) != poles or zeros < 0 or poles < 1 or zeros > poles:
        raise MeasurementError(f"{zeros} zeros over {poles} poles is not a proper rational form")
    if not math.isfinite(f_max) or f_max <= freq[0]:
        raise MeasurementError(f"f_max {f_max!r} Hz lies below the sweep")

    band = freq <= f_max
    unknowns = 1 + zeros + poles
    if np.count_nonzero(band) < 2 * unknowns:
        raise MeasurementError(f"{np.count_nonzero(band)} points below {f_max:g} Hz for {unknowns} unknowns")
    scale = 2 * math.pi * f_max
    s = 1j * freq[band] / f_max
    target = response[band]

    # Sanathanan-Koerner: Levy's linear problem, reweighted by the last denominator
    weight = np.ones(target.size)
    for _ in range(SK_ITERATIONS):
        columns = [s ** power for power in range(zeros + 1)]
        columns += [-target * s ** power for power in range(1, poles + 1)]
        matrix = np.array(columns).T / weight[:, None]
        right = target / weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([right.real, right.imag]), rcond=None)
        bottom = 1 + sum(solution[zeros + power] * s ** power for power in range(1, poles + 1))
        weight = np.abs(bottom)

    gain = solution[0]
    if gain == 0:
        raise MeasurementError("the fitted response is zero at DC")
    numerator = [1.0] + [solution[power] / gain / scale ** power for power in range(1, zeros + 1)]
    denominator = [1.0] + [solution[zeros + power] / scale ** power for power in range(1, poles + 1)]

    roots = np.roots(denominator[::-1])
    if np.any(roots.real >= 0):
        raise MeasurementError(f"the fitted response has a pole in the right half-plane ({roots})")
    error = np.abs(gain * rational_response(freq[band], numerator, denominator) / target - 1)
    if np.max(error) > tolerance:
        worst = int(np.argmax(error))
        raise MeasurementError(
            f"the fit misses the response by {100 * error[worst]:.2f}% at {freq[band][worst]:g} Hz")
    return float(gain), tuple(float(value) for value in numerator), tuple(float(value) for value in denominator)


def simplest_fit(freq, response, forms, f_max, tolerance=0.02):
    """The first of forms, each (zeros, poles), that fits the response over
    the sweep up to f_max, padded with zero coefficients to the last form's
    order. A form of too high an order for a smooth response can put a pole
    in the right half-plane, so the lower orders come first."""
    if not forms:
        raise MeasurementError("no rational form to try")
    zeros_out = max(form[0] for form in forms)
    poles_out = max(form[1] for form in forms)
    misses = []
    for zeros, poles in forms:
        try:
            gain, numerator, denominator = rational_fit(freq, response, zeros, poles, f_max, tolerance)
        except MeasurementError as problem:
            misses.append(f"{zeros}/{poles}: {problem}")
            continue
        numerator = numerator + (0.0,) * (zeros_out - zeros)
        denominator = denominator + (0.0,) * (poles_out - poles)
        return gain, numerator, denominator
    raise MeasurementError("no form fits; " + "; ".join(misses))


# ----------------------------------------------------------------------------
# Output stage
# ----------------------------------------------------------------------------

def output_stage(numerator, denominator):
    """(T, R C, k) of the transimpedance R (1 + s (1 - k) T) / ((1 + s T)(1 + s R C)),
    where a share k of the output current passes a mirror with pole T, from
    a fitted one-zero, two-pole form. T is the faster of the two poles."""
    try:
        b1 = float(numerator[1])
        a1, a2 = float(denominator[1]), float(denominator[2])
    except (TypeError, ValueError, IndexError):
        raise MeasurementError("the output stage needs one zero over two poles") from None
    if not all(math.isfinite(value) for value in (b1, a1, a2)) or a1 <= 0 or a2 <= 0:
        raise MeasurementError(f"output stage: a1 {a1!r} s and a2 {a2!r} s2 must be positive")
    discriminant = a1 * a1 - 4 * a2
    if discriminant < 0:
        raise MeasurementError("output stage: the two poles are complex, not a mirror and an RC")
    mirror = (a1 - math.sqrt(discriminant)) / 2
    rc = (a1 + math.sqrt(discriminant)) / 2
    share = 1 - b1 / mirror
    if not 0 <= share <= 1:
        raise MeasurementError(f"output stage: the mirror's share {share:.3g} lies outside 0 to 1")
    return mirror, rc, share


# ----------------------------------------------------------------------------
# Admittance of a node
# ----------------------------------------------------------------------------

def conductance_capacitance(frequency, admittance):
    """(G, C) of an admittance G + j w C read at one frequency."""
    if not isinstance(frequency, (int, float)) or not math.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"frequency {frequency!r} is not a positive number")
    try:
        value = complex(admittance)
    except (TypeError, ValueError):
        raise MeasurementError(f"admittance {admittance!r} is not a number") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasurementError(f"admittance {admittance!r} is not finite")
    capacitance = value.imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise MeasurementError(f"the node is not capacitive at {frequency:g} Hz ({value!r} S)")
    return value.real, capacitance


# ----------------------------------------------------------------------------
# DAC weights
# ----------------------------------------------------------------------------

def bit_weights(currents):
    """Code-0 current and the weight of each bit, LSB first, from the currents
    at code 0 and at each one-hot code."""
    if not hasattr(currents, "items"):
        raise MeasurementError("bit_weights needs a mapping of codes to currents")
    needed = [0] + [1 << index for index in range(CODE_BITS)]
    missing = [code for code in needed if code not in currents]
    if missing:
        raise MeasurementError(f"currents at codes {missing} are missing")
    values = finite_array([currents[code] for code in needed], "DAC currents", len(needed))
    if np.iscomplexobj(values):
        raise MeasurementError("DAC currents must be real")
    base = float(values[0])
    weights = [float(value - base) for value in values[1:]]
    if base <= 0:
        raise MeasurementError(f"the code-0 current {base!r} A is not positive")
    for index, weight in enumerate(weights):
        if weight <= 0:
            raise MeasurementError(f"bit {index} adds {weight!r} A, so it is dead or inverted")
    return base, weights


def dac_current(base, weights, code):
    if len(weights) != CODE_BITS:
        raise MeasurementError(f"{len(weights)} weights given, {CODE_BITS} expected")
    if int(code) != code or not 0 <= code < 1 << CODE_BITS:
        raise MeasurementError(f"code {code!r} is outside 0 to {(1 << CODE_BITS) - 1}")
    return base + sum(weight for index, weight in enumerate(weights) if (int(code) >> index) & 1)
