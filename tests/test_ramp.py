# ----------------------------------------------------------------------------
# test_ramp.py   calibration ramp error on known waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lact_meas import MeasurementError, ramp_codes, ramp_error_pct, ramp_intervals

VDD = 1.8
STEP = 10e-9
CURRENT = 200e-9
VREF = 0.28


def waveforms(copy_errors, vref_errors, count=6, strobe_delay=1.5e-6):
    """Six 4 us ramps, 6 us apart; the replica current of ramp k is CURRENT
    (1 + copy_errors[k]) and vref at its strobe VREF (1 + vref_errors[k])."""
    time = np.arange(0.0, 8e-6 + 6e-6 * count, STEP)
    run = np.zeros_like(time)
    fire = np.zeros_like(time)
    copy = np.full_like(time, CURRENT)
    vref = np.full_like(time, VREF)
    for index in range(count):
        start = 2e-6 + 6e-6 * index
        inside = (time >= start) & (time < start + 4e-6)
        run[inside] = VDD
        copy[inside] = CURRENT * (1 + copy_errors[index])
        strobe = start + 4e-6 + strobe_delay
        fire[(time >= strobe) & (time < strobe + 0.5e-6)] = VDD
        vref[(time >= start) & (time < start + 6e-6)] = VREF * (1 + vref_errors[index])
    return time, copy, run, fire, vref


def settled(count=6):
    return [CURRENT] * count, [VREF] * count


def measure(copy_errors, vref_errors, **options):
    time, copy, run, fire, vref = waveforms(copy_errors, vref_errors, **options)
    copies, vrefs = settled()
    return ramp_error_pct(time, copy, run, fire, vref, VDD, copies, vrefs)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_settled_ramps_give_zero():
    assert measure([0.0] * 6, [0.0] * 6) == pytest.approx(0.0, abs=1e-9)


def test_copy_error_known_answer():
    # 5% high: mean over settled, not settled over mean (4.76%)
    assert measure([0, 0, 0.05, 0, 0, 0], [0.0] * 6) == pytest.approx(5.0, rel=1e-3)


def test_low_copy_counts_as_much_as_high():
    assert measure([0, 0, -0.02, 0, 0, 0], [0.0] * 6) == pytest.approx(2.0, rel=1e-3)


def test_vref_at_strobe_known_answer():
    assert measure([0.0] * 6, [0, 0, 0, 0.01, 0, 0]) == pytest.approx(1.0, rel=1e-3)


def test_each_ramp_has_its_own_settled_value():
    time, copy, run, fire, vref = waveforms([0.0] * 6, [0.0] * 6)
    copies, vrefs = settled()
    copies[4] = CURRENT * 1.03
    assert ramp_error_pct(time, copy, run, fire, vref, VDD, copies, vrefs) == pytest.approx(
        100 * (1 / 1.03 - 1) * -1, rel=1e-3)


@pytest.mark.parametrize("copy_errors", [[0.01, 0, 0, 0, 0, -0.04], [-0.04, 0, 0, 0, 0, 0.01]])
def test_worst_ramp_in_either_order(copy_errors):
    assert measure(copy_errors, [0.0] * 6) == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("vref_errors", [[0.003, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0.003]])
def test_vref_and_copy_worst_in_either_order(vref_errors):
    assert measure([0.001, 0, 0, 0, 0, 0], vref_errors) == pytest.approx(0.3, rel=1e-3)
    assert measure([0, 0, 0, 0, 0, 0.005], vref_errors) == pytest.approx(0.5, rel=1e-3)


def test_ramp_codes_of_a_search():
    time, _, run, _, _ = waveforms([0.0] * 6, [0.0] * 6)
    intervals = ramp_intervals(time, run, VDD)
    trials = [32, 16, 24, 20, 22, 21]
    levels = [np.zeros_like(time) for _ in range(6)]
    for (start, stop), code in zip(intervals, trials):
        inside = (time >= start - 1e-6) & (time <= stop + 1e-6)
        for index in range(6):
            levels[index][inside] = VDD * ((code >> index) & 1)
    assert ramp_codes(time, levels, intervals, VDD) == trials


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_five_ramps_fail():
    with pytest.raises(MeasurementError):
        measure([0.0] * 5, [0.0] * 5, count=5)


def test_strobe_inside_the_ramp_fails():
    with pytest.raises(MeasurementError):
        measure([0.0] * 6, [0.0] * 6, strobe_delay=-2e-6)


def test_missing_settled_value_fails():
    time, copy, run, fire, vref = waveforms([0.0] * 6, [0.0] * 6)
    copies, vrefs = settled(count=5)
    with pytest.raises(MeasurementError):
        ramp_error_pct(time, copy, run, fire, vref, VDD, copies, vrefs)


def test_nan_in_the_record_fails():
    time, copy, run, fire, vref = waveforms([0.0] * 6, [0.0] * 6)
    copy[500] = np.nan
    with pytest.raises(MeasurementError):
        ramp_error_pct(time, copy, run, fire, vref, VDD, *settled())


def test_empty_record_fails():
    with pytest.raises(MeasurementError):
        ramp_error_pct([], [], [], [], [], VDD, *settled())


def test_code_bit_at_mid_rail_fails():
    time, _, run, _, _ = waveforms([0.0] * 6, [0.0] * 6)
    levels = [np.full_like(time, VDD / 2)] + [np.zeros_like(time) for _ in range(5)]
    with pytest.raises(MeasurementError):
        ramp_codes(time, levels, ramp_intervals(time, run, VDD), VDD)
