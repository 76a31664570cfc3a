# ----------------------------------------------------------------------------
# test_wake_post.py   wake bench measurements on known waveforms
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wake_post  # noqa: E402
from lact_meas import MeasurementError  # noqa: E402

VDD = 1.8
STEP = 10e-9


def ramps(start_errors, vref_error=0.0, count=6):
    """Six 4 us ramps, 6 us apart; ramp k starts at I (1 + start_errors[k]) and
    settles to I within 0.5 us. vref steps by vref_error inside ramp 2."""
    time = np.arange(0.0, 8e-6 + 6e-6 * count, STEP)
    run = np.zeros_like(time)
    copy = np.full_like(time, 200e-9)
    vref = np.full_like(time, 0.3)
    for index in range(count):
        start = 2e-6 + 6e-6 * index
        inside = (time >= start) & (time < start + 4e-6)
        run[inside] = VDD
        settle = np.exp(-(time[inside] - start) / 0.2e-6)
        copy[inside] = 200e-9 * (1 + start_errors[index] * settle)
        if index == 2 and vref_error:
            vref[inside] = 0.3 * (1 + vref_error)
    return time, copy, run, vref


def test_settled_ramps_give_nearly_zero():
    time, copy, run, vref = ramps([0.0] * 6)
    assert wake_post.ramp_start_error_pct(time, copy, run, vref, VDD) == pytest.approx(0.0, abs=1e-9)


def test_start_error_known_answer():
    # window 0.2 to 0.6 us after the start: mean of exp(-t/0.2us) there
    window = np.arange(0.2e-6, 0.6e-6, STEP)
    expected = 100 * 0.05 * np.mean(np.exp(-window / 0.2e-6))
    time, copy, run, vref = ramps([0.0, 0.0, 0.05, 0.0, 0.0, 0.0])
    assert wake_post.ramp_start_error_pct(time, copy, run, vref, VDD) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("errors", [[0.01, 0.0, 0.0, 0.0, 0.0, -0.04], [-0.04, 0.0, 0.0, 0.0, 0.0, 0.01]])
def test_worst_ramp_is_picked_in_either_order(errors):
    time, copy, run, vref = ramps(errors)
    worst = wake_post.ramp_start_error_pct(time, copy, run, vref, VDD)
    time, copy, run, vref = ramps([min(errors, key=abs)] + [0.0] * 5)
    smaller = wake_post.ramp_start_error_pct(time, copy, run, vref, VDD)
    assert worst > 3 * smaller


def test_vref_error_counts():
    time, copy, run, vref = ramps([0.0] * 6, vref_error=0.01)
    assert wake_post.ramp_start_error_pct(time, copy, run, vref, VDD) == pytest.approx(1.0, rel=1e-3)


def test_five_ramps_fail():
    time, copy, run, vref = ramps([0.0] * 5, count=5)
    with pytest.raises(MeasurementError):
        wake_post.ramp_start_error_pct(time, copy, run, vref, VDD)


def test_mean_over_known_answer_and_empty_window():
    time = np.linspace(0, 10e-6, 1001)
    assert wake_post.mean_over(time, time * 1e6, (2e-6, 4e-6)) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        wake_post.mean_over(time, time, (20e-6, 30e-6))


def test_ready_that_never_rises_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasurementError):
        wake_post.ready_time(time, np.zeros_like(time), VDD)


def test_missing_waveform_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasurementError):
        wake_post.main()
