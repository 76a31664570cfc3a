# ----------------------------------------------------------------------------
# test_fit.py   known-answer tests of the model's block measurements
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from lact_meas import (MeasurementError, bit_weights, conductance_capacitance, dac_current,
                       output_stage, rational_fit, rational_response, read_complex, simplest_fit)

CASES = Path(__file__).resolve().parent / "cases"


def sweep(start=1e3, stop=10e6, per_decade=40):
    return np.logspace(math.log10(start), math.log10(stop), int(round(math.log10(stop / start) * per_decade)) + 1)


def shelf(freq, zero_hz, pole_hz, second_hz):
    s = 2j * math.pi * freq
    return (1 + s / (2 * math.pi * zero_hz)) / ((1 + s / (2 * math.pi * pole_hz)) * (1 + s / (2 * math.pi * second_hz)))


# ----------------------------------------------------------------------------
# Rational fit
# ----------------------------------------------------------------------------

def test_fit_recovers_zero_and_poles():
    freq = sweep()
    response = 3.7 * shelf(freq, 300e3, 180e3, 1.2e6)
    gain, numerator, denominator = rational_fit(freq, response, 1, 2, 1e6, tolerance=1e-4)
    assert gain == pytest.approx(3.7, rel=1e-4)
    tz, t1, t2 = (1 / (2 * math.pi * f) for f in (300e3, 180e3, 1.2e6))
    assert numerator[1] == pytest.approx(tz, rel=1e-3)
    assert denominator[1] == pytest.approx(t1 + t2, rel=1e-3)
    assert denominator[2] == pytest.approx(t1 * t2, rel=1e-3)
    # a pole twice as far out is not what the fit returns
    assert denominator[1] != pytest.approx(t1 / 2 + t2, rel=0.05)


def test_fit_keeps_the_sign_of_a_right_half_plane_zero():
    freq = sweep()
    s = 2j * math.pi * freq
    tz = 1 / (2 * math.pi * 2e6)
    tp = 1 / (2 * math.pi * 1e6)
    _, numerator, _ = rational_fit(freq, -2 * (1 - s * tz) / (1 + s * tp), 1, 1, 3e6, tolerance=1e-4)
    assert numerator[1] == pytest.approx(-tz, rel=1e-3)
    gain, numerator, _ = rational_fit(freq, -2 * (1 + s * tz) / (1 + s * tp), 1, 1, 3e6, tolerance=1e-4)
    assert numerator[1] == pytest.approx(tz, rel=1e-3)
    assert gain == pytest.approx(-2, rel=1e-4)


def test_fit_of_ngspice_rc():
    freq, (out, _) = read_complex(CASES / "meas_rc_ac.txt", count=2)
    gain, numerator, denominator = rational_fit(freq, out, 0, 1, freq[-1], tolerance=1e-3)
    assert gain == pytest.approx(1.0, rel=1e-3)
    assert numerator == (1.0,)
    assert denominator[1] == pytest.approx(1e3 * 1e-9, rel=2e-3)


def test_rational_response_known_point():
    value = rational_response([0.5 / (2 * math.pi)], [1.0, 1.0], [1.0, 0.0, 1.0])
    assert value[0] == pytest.approx((1 + 0.5j) / 0.75)


def test_fit_refuses_an_unstable_response():
    freq = sweep()
    s = 2j * math.pi * freq
    with pytest.raises(MeasurementError, match="right half-plane"):
        rational_fit(freq, 1 / (1 - s / (2 * math.pi * 200e3)), 0, 1, 1e6)


def test_fit_refuses_a_poor_match():
    freq = sweep()
    delay = np.exp(-2j * math.pi * freq * 1e-6)
    with pytest.raises(MeasurementError, match="misses"):
        rational_fit(freq, delay, 0, 1, 1e6, tolerance=0.02)


def test_fit_input_failures():
    freq = sweep()
    response = shelf(freq, 300e3, 180e3, 1.2e6)
    with pytest.raises(MeasurementError, match="complex"):
        rational_fit(freq, np.abs(response), 1, 2, 1e6)
    with pytest.raises(MeasurementError, match="points"):
        rational_fit(freq, response[:-1], 1, 2, 1e6)
    with pytest.raises(MeasurementError, match="proper"):
        rational_fit(freq, response, 3, 2, 1e6)
    with pytest.raises(MeasurementError, match="below the sweep"):
        rational_fit(freq, response, 1, 2, 100.0)
    with pytest.raises(MeasurementError):
        rational_fit([], [], 1, 2, 1e6)
    broken = response.copy()
    broken[7] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        rational_fit(freq, broken, 1, 2, 1e6)


# ----------------------------------------------------------------------------
# Node admittance
# ----------------------------------------------------------------------------

def test_conductance_and_capacitance():
    frequency = 10e3
    admittance = 17.2e-6 + 2j * math.pi * frequency * 12.5e-12
    conductance, capacitance = conductance_capacitance(frequency, admittance)
    assert conductance == pytest.approx(17.2e-6, rel=1e-12)
    assert capacitance == pytest.approx(12.5e-12, rel=1e-12)


def test_admittance_failures():
    with pytest.raises(MeasurementError, match="not capacitive"):
        conductance_capacitance(10e3, 17.2e-6 - 1e-6j)
    with pytest.raises(MeasurementError, match="positive"):
        conductance_capacitance(0.0, 1e-6 + 1e-6j)
    with pytest.raises(MeasurementError, match="not a number"):
        conductance_capacitance(10e3, "garbled")
    with pytest.raises(MeasurementError, match="finite"):
        conductance_capacitance(10e3, complex(float("nan"), 1e-6))


# ----------------------------------------------------------------------------
# DAC weights
# ----------------------------------------------------------------------------

UNIT = 11.6e-9
BASE = 0.37e-6


def one_hot_currents(scale=1.0):
    currents = {0: BASE}
    for index in range(6):
        currents[1 << index] = BASE + scale * UNIT * (1 << index) * (1 + 0.01 * index)
    return currents


def test_bit_weights_known_answer():
    base, weights = bit_weights(one_hot_currents())
    assert base == pytest.approx(BASE, rel=1e-12)
    assert weights[5] == pytest.approx(32 * UNIT * 1.05, rel=1e-9)
    assert weights[0] == pytest.approx(UNIT, rel=1e-9)
    assert dac_current(base, weights, 19) == pytest.approx(BASE + weights[0] + weights[1] + weights[4])
    assert dac_current(base, weights, 0) == pytest.approx(BASE)


def test_bit_weights_do_not_depend_on_order():
    forward = one_hot_currents()
    backward = dict(reversed(list(forward.items())))
    assert bit_weights(forward) == bit_weights(backward)


def test_bit_weights_failures():
    currents = one_hot_currents()
    del currents[8]
    with pytest.raises(MeasurementError, match=r"\[8\]"):
        bit_weights(currents)
    inverted = one_hot_currents()
    inverted[4] = BASE - 4 * UNIT
    with pytest.raises(MeasurementError, match="bit 2"):
        bit_weights(inverted)
    garbled = one_hot_currents()
    garbled[2] = float("nan")
    with pytest.raises(MeasurementError, match="NaN"):
        bit_weights(garbled)
    with pytest.raises(MeasurementError, match="mapping"):
        bit_weights([BASE, UNIT])
    with pytest.raises(MeasurementError, match="outside"):
        dac_current(BASE, [UNIT] * 6, 64)
    with pytest.raises(MeasurementError, match="weights"):
        dac_current(BASE, [UNIT] * 5, 3)


# ----------------------------------------------------------------------------
# Lowest order that fits
# ----------------------------------------------------------------------------

def test_simplest_fit_takes_the_lowest_order_that_holds():
    freq = sweep()
    two_poles = 2.0 * shelf(freq, 1e12, 300e3, 900e3)
    gain, numerator, denominator = simplest_fit(freq, two_poles, [(0, 1), (0, 2), (1, 2)], 1e6, 1e-3)
    t1, t2 = (1 / (2 * math.pi * f) for f in (300e3, 900e3))
    assert gain == pytest.approx(2.0, rel=1e-3)
    assert len(numerator) == 2 and numerator[1] == pytest.approx(0.0, abs=1e-12)
    assert denominator[1] == pytest.approx(t1 + t2, rel=1e-3)
    # one pole alone would miss, so it is not what comes back
    assert denominator[2] == pytest.approx(t1 * t2, rel=1e-3)


def test_simplest_fit_pads_a_low_order():
    freq = sweep()
    one_pole = shelf(freq, 1e12, 200e3, 1e12)
    gain, numerator, denominator = simplest_fit(freq, one_pole, [(0, 1), (2, 2)], 1e6, 1e-3)
    assert numerator == (1.0, 0.0, 0.0)
    assert denominator[1] == pytest.approx(1 / (2 * math.pi * 200e3), rel=1e-3)
    assert denominator[2] == 0.0


def test_simplest_fit_fails_when_no_form_holds():
    freq = sweep()
    three_poles = shelf(freq, 1e12, 100e3, 300e3) / (1 + 2j * math.pi * freq / (2 * math.pi * 500e3))
    with pytest.raises(MeasurementError, match="no form fits"):
        simplest_fit(freq, three_poles, [(0, 1)], 1e6, 1e-3)
    with pytest.raises(MeasurementError):
        simplest_fit(freq, three_poles, [], 1e6, 1e-3)


# ----------------------------------------------------------------------------
# Output stage
# ----------------------------------------------------------------------------

def test_output_stage_known_answer():
    mirror, rc, share = 80e-9, 200e-9, 0.58
    numerator = (1.0, (1 - share) * mirror)
    denominator = (1.0, mirror + rc, mirror * rc)
    found = output_stage(numerator, denominator)
    assert found[0] == pytest.approx(mirror, rel=1e-9)
    assert found[1] == pytest.approx(rc, rel=1e-9)
    assert found[2] == pytest.approx(share, rel=1e-9)
    # the faster pole is the mirror's, whichever order the time constants come in
    assert output_stage(numerator, (1.0, rc + mirror, rc * mirror))[0] == pytest.approx(mirror)


def test_output_stage_refuses_what_is_no_mirror_and_rc():
    with pytest.raises(MeasurementError, match="complex"):
        output_stage((1.0, 1e-8), (1.0, 1e-7, 1e-14))
    with pytest.raises(MeasurementError, match="share"):
        output_stage((1.0, -5e-8), (1.0, 2.8e-7, 1.6e-14))
    with pytest.raises(MeasurementError):
        output_stage((1.0,), (1.0, 2.8e-7, 1.6e-14))
    with pytest.raises(MeasurementError):
        output_stage((1.0, 1e-8), (1.0, float("nan"), 1.6e-14))
