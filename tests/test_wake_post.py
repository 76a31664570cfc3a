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
STEP = 50e-9
WAKE, SLEEP, SECOND_WAKE, END = 10e-6, 74e-6, 106e-6, 162e-6
READY, SECOND_READY = 62.5e-6, 158.5e-6
BIAS, FINAL, SECOND_BIAS, SECOND_FINAL = 12e-6, 54.5e-6, 108e-6, 130.5e-6
CASES = Path(__file__).resolve().parent / "cases"


def enable(time):
    return VDD * (((time >= WAKE) & (time < SLEEP)) | (time >= SECOND_WAKE))


def pins(time, first, second):
    """Code pins (code5 first): 32 while en is low, the found code while high."""
    code = np.where(time < SLEEP, first, second)
    code = np.where(enable(time) > 0, code, 32)
    return [VDD * ((code >> bit) & 1).astype(float) for bit in range(5, -1, -1)]


def controller_pd(time):
    """High in power-down and the synchroniser cycles, low while searching."""
    searching = ((time >= BIAS) & (time < FINAL)) | ((time >= SECOND_BIAS) & (time < SECOND_FINAL))
    return VDD * (~searching).astype(float)


def record(tmp_path, first=45, second=45, cold=5e-9, after=8e-9, on=40e-6, search=None, synchroniser=70e-6):
    time = np.arange(0.0, END, STEP)
    en = enable(time)
    ready = VDD * (((time >= READY) & (time < SLEEP)) | (time >= SECOND_READY)).astype(float)
    supply = np.where(en > 0, on, 0.0)
    if search is not None:
        supply = np.where((time >= WAKE) & (time < FINAL), search, supply)
        supply = np.where((time >= WAKE) & (time < BIAS), synchroniser, supply)
    supply = np.where(time < WAKE, cold, supply)
    supply = np.where((time >= SLEEP) & (time < SECOND_WAKE), after, supply)
    # first-order settling from the first wake, held through the sleep
    diff = 0.1 * (1 - np.exp(-np.clip(time - WAKE, 0, None) / 5e-6))
    rows = np.column_stack([time, diff, ready, supply, en, controller_pd(time)])
    np.savetxt(tmp_path / "wake_out.txt", rows)
    np.savetxt(tmp_path / "wake_code.txt", np.column_stack([time] + pins(time, first, second)))


def figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    wake_post.main()
    lines = capsys.readouterr().out.splitlines()
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


# ----------------------------------------------------------------------------
# Whole post on a synthetic run
# ----------------------------------------------------------------------------

def test_known_answers(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["pd_cold_na"] == pytest.approx(5.0)
    assert result["pd_sleep_na"] == pytest.approx(8.0)
    assert result["pd_na"] == pytest.approx(8.0)
    assert result["on_uw"] == pytest.approx(40e-6 * VDD * 1e6)
    assert result["after_ready_ua"] == pytest.approx(40.0)
    assert result["ready_us"] == pytest.approx(52.5, abs=0.06)
    assert result["settle_us"] == pytest.approx(52.5, abs=0.06)
    assert result["late_settle_us"] == 0
    assert result["code"] == 45
    assert result["code_second"] == 45
    assert result["code_change"] == 0


@pytest.mark.parametrize("cold, after", [(5e-9, 30e-9), (30e-9, 5e-9)])
def test_larger_power_down_figure_in_either_order(tmp_path, monkeypatch, capsys, cold, after):
    record(tmp_path, cold=cold, after=after)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["pd_na"] == pytest.approx(30.0)
    assert result["pd_cold_na"] == pytest.approx(cold * 1e9)
    assert result["pd_sleep_na"] == pytest.approx(after * 1e9)


def test_search_and_settled_power_known_answer(tmp_path, monkeypatch, capsys):
    # 2 us at 70 uA before the bias wait, 42.5 us at 50 uA, then 40 uA
    record(tmp_path, search=50e-6, on=40e-6)
    result = figures(tmp_path, monkeypatch, capsys)
    search_ua = (2 * 70 + 42.5 * 50) / 44.5
    assert result["search_uw"] == pytest.approx(search_ua * VDD, rel=2e-3)
    assert result["after_ready_uw"] == pytest.approx(40 * VDD, rel=1e-6)
    assert result["after_ready_ua"] == pytest.approx(40.0, rel=1e-6)
    assert result["on_uw"] == pytest.approx(search_ua * VDD, rel=2e-3)


@pytest.mark.parametrize("search, settled", [(52e-6, 40e-6), (30e-6, 44e-6)])
def test_larger_enabled_power_in_either_order(tmp_path, monkeypatch, capsys, search, settled):
    record(tmp_path, search=search, on=settled, synchroniser=search)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["search_uw"] == pytest.approx(search * VDD * 1e6, rel=2e-3)
    assert result["after_ready_uw"] == pytest.approx(settled * VDD * 1e6, rel=1e-6)
    assert result["on_uw"] == pytest.approx(max(search, settled) * VDD * 1e6, rel=2e-3)


def test_final_code_known_answer():
    time = np.arange(0.0, END, STEP)
    assert wake_post.final_code_time(time, controller_pd(time), VDD, WAKE) == pytest.approx(FINAL, abs=STEP)
    assert wake_post.final_code_time(time, controller_pd(time), VDD, SECOND_WAKE) == pytest.approx(SECOND_FINAL,
                                                                                                     abs=STEP)


def test_pd_that_never_rises_again_fails():
    time = np.arange(0.0, END, STEP)
    pd = VDD * (time < BIAS).astype(float)
    with pytest.raises(MeasurementError):
        wake_post.final_code_time(time, pd, VDD, WAKE)


def test_pd_that_never_falls_fails():
    time = np.arange(0.0, END, STEP)
    with pytest.raises(MeasurementError):
        wake_post.final_code_time(time, np.full_like(time, VDD), VDD, WAKE)


def test_final_code_after_ready_fails():
    time = np.arange(0.0, END, STEP)
    with pytest.raises(MeasurementError):
        wake_post.enabled_power(time, np.ones_like(time), VDD, WAKE, READY + 1e-6, READY)


def test_record_without_pd_fails(monkeypatch):
    # four columns, as written before pd was saved
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "wake_without_pd"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasurementError):
        wake_post.main()


@pytest.mark.parametrize("first, second", [(18, 21), (21, 18)])
def test_code_change_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    record(tmp_path, first=first, second=second)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["code"] == first
    assert result["code_second"] == second
    assert result["code_change"] == 3


def test_garbled_code_file_fails(tmp_path, monkeypatch):
    record(tmp_path)
    (tmp_path / "wake_code.txt").write_text("0 1.8 0 1.8\n1e-9 1.8 zero 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasurementError):
        wake_post.main()


def test_missing_waveform_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasurementError):
        wake_post.main()


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def test_enable_edges_known_answer():
    time = np.arange(0.0, END, STEP)
    wake, sleep, second = wake_post.enable_edges(time, enable(time), VDD)
    assert (wake, sleep, second) == pytest.approx((WAKE, SLEEP, SECOND_WAKE), abs=STEP)


def test_enable_without_second_wake_fails():
    time = np.arange(0.0, END, STEP)
    en = VDD * ((time >= WAKE) & (time < SLEEP))
    with pytest.raises(MeasurementError):
        wake_post.enable_edges(time, en, VDD)


def test_code_at_mid_rail_fails():
    time = np.linspace(0, 1e-6, 11)
    levels = [np.full_like(time, VDD)] * 5 + [np.full_like(time, VDD / 2)]
    with pytest.raises(MeasurementError):
        wake_post.code_at(time, levels, VDD, 0.5e-6)


def test_code_at_needs_six_pins():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        wake_post.code_at(time, [np.zeros_like(time)] * 5, VDD, 0.5e-6)


def test_sleep_window_past_second_wake_fails():
    time = np.arange(0.0, END, STEP)
    with pytest.raises(MeasurementError):
        wake_post.power_down_na(time, np.zeros_like(time), WAKE, SLEEP, SLEEP + 25e-6)


def test_mean_over_known_answer_and_empty_window():
    time = np.linspace(0, 10e-6, 1001)
    assert wake_post.mean_over(time, time * 1e6, (2e-6, 4e-6)) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        wake_post.mean_over(time, time, (20e-6, 30e-6))


def test_ready_that_never_rises_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasurementError):
        wake_post.ready_time(time, np.zeros_like(time), VDD)
