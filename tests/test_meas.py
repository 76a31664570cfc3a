# ----------------------------------------------------------------------------
# test_meas.py   known-answer tests of the measurement package
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from lact_meas import (MeasurementError, cutoff_hz, dc_gain_db, fc_err_pct, gain_db_at,
                       integrated_noise_rms, phase_margin_deg, read_complex, read_real,
                       read_wrdata, settling_time, thd_dbc, harmonic_dbc, worst, worst_entry)

CASES = Path(__file__).resolve().parent / "cases"


def log_sweep(start, stop, per_decade=100):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def uneven_times(stop, mean_step, seed):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / mean_step * 1.2)) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# ----------------------------------------------------------------------------
# Cutoff and DC gain
# ----------------------------------------------------------------------------

def test_butterworth_cutoff_is_f0():
    f0 = 200e3
    w0 = 2 * math.pi * f0
    freq = log_sweep(1e3, 10e6)
    s = 2j * math.pi * freq
    response = w0 ** 2 / (s ** 2 + s * w0 * math.sqrt(2) + w0 ** 2)
    assert cutoff_hz(freq, response) == pytest.approx(f0, rel=0.001)
    assert cutoff_hz(freq, np.abs(response)) == pytest.approx(f0, rel=0.001)


def test_two_poles_and_load_pole():
    pole, load = 328e3, 796e3
    freq = log_sweep(1e3, 10e6)
    s = 2j * math.pi * freq
    gain = 0.9
    response = gain / ((1 + s / (2 * math.pi * pole)) ** 2 * (1 + s / (2 * math.pi * load)))

    # |H|^2 = 1/2 as a cubic in x = f^2: (1 + x/p^2)^2 (1 + x/l^2) = 2
    a, b = 1 / pole ** 2, 1 / load ** 2
    cubic = [a * a * b, a * a + 2 * a * b, 2 * a + b, 1 - 2]
    roots = [root.real for root in np.roots(cubic) if abs(root.imag) < 1e-6 and root.real > 0]
    expected = math.sqrt(roots[0])
    assert 195e3 < expected < 205e3

    assert cutoff_hz(freq, response) == pytest.approx(expected, rel=0.001)


def test_cutoff_of_ngspice_rc():
    freq, (out, source) = read_complex(CASES / "meas_rc_ac.txt", count=2)
    assert np.all(source == 1)
    assert cutoff_hz(freq, out) == pytest.approx(1 / (2 * math.pi * 1e3 * 1e-9), rel=0.002)


def test_dc_gain_sign_and_scale():
    freq = log_sweep(1e3, 1e6)
    assert dc_gain_db(freq, np.full(freq.size, 0.5)) == pytest.approx(-6.0206, abs=1e-3)
    assert dc_gain_db(freq, np.full(freq.size, 2.0 + 0j)) == pytest.approx(6.0206, abs=1e-3)
    assert dc_gain_db(freq, np.full(freq.size, -1j)) == pytest.approx(0.0, abs=1e-9)


def test_cutoff_failures():
    freq = log_sweep(1e3, 1e6)
    with pytest.raises(MeasurementError, match="no downward crossing"):
        cutoff_hz(freq, np.ones(freq.size))
    with pytest.raises(MeasurementError, match="at least 3"):
        cutoff_hz(freq[:2], [1.0, 0.1])
    response = 1 / (1 + 1j * freq / 1e4)
    response[5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        cutoff_hz(freq, response)
    with pytest.raises(MeasurementError, match="points"):
        cutoff_hz(freq, np.ones(freq.size - 1))


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def tone(time, f0, second=0.0, third=0.0):
    phase = 2 * math.pi * f0 * time
    return (0.3 + 0.1 * np.sin(phase + 0.4) + 0.1 * second * np.sin(2 * phase + 1.1)
            + 0.1 * third * np.sin(3 * phase - 0.7))


def test_thd_one_percent_second_harmonic():
    f0 = 50e3
    time = uneven_times(10.37 / f0, 1 / f0 / 400, seed=3)
    thd = thd_dbc(time, tone(time, f0, second=0.01), f0)
    assert thd == pytest.approx(-40.0, abs=0.05)


def test_thd_sums_harmonic_power():
    f0 = 50e3
    time = uneven_times(8.6 / f0, 1 / f0 / 400, seed=4)
    thd = thd_dbc(time, tone(time, f0, second=0.01, third=0.005), f0, periods=5)
    assert thd == pytest.approx(10 * math.log10(1e-4 + 0.25e-4), abs=0.05)


def test_thd_failures():
    f0 = 50e3
    time = uneven_times(2.5 / f0, 1 / f0 / 400, seed=5)
    with pytest.raises(MeasurementError, match="at least 3"):
        thd_dbc(time, tone(time, f0, second=0.01), f0)
    time = uneven_times(6.2 / f0, 1 / f0 / 400, seed=6)
    with pytest.raises(MeasurementError, match="holds 6"):
        thd_dbc(time, tone(time, f0, second=0.01), f0, periods=7)
    with pytest.raises(MeasurementError, match="no signal"):
        thd_dbc(time, np.zeros(time.size), f0)


@pytest.mark.parametrize("second, third", [(0.01, 0.002), (0.002, 0.01)])
def test_harmonics_apart_in_both_orders(second, third):
    f0 = 50e3
    time = uneven_times(8.6 / f0, 1 / f0 / 400, seed=7)
    signal = tone(time, f0, second=second, third=third)
    assert harmonic_dbc(time, signal, f0, 2, periods=5) == pytest.approx(20 * math.log10(second), abs=0.05)
    assert harmonic_dbc(time, signal, f0, 3, periods=5) == pytest.approx(20 * math.log10(third), abs=0.05)


def test_harmonic_failures():
    f0 = 50e3
    time = uneven_times(6.2 / f0, 1 / f0 / 400, seed=8)
    with pytest.raises(MeasurementError, match="no signal"):
        harmonic_dbc(time, np.zeros(time.size), f0, 2)
    with pytest.raises(MeasurementError, match="start at 2"):
        harmonic_dbc(time, tone(time, f0, second=0.01), f0, 1)
    with pytest.raises(MeasurementError, match="points"):
        harmonic_dbc([], [], f0, 2)
    garbled = tone(time, f0, second=0.01)
    garbled[5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        harmonic_dbc(time, garbled, f0, 2)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

TAU = 1e-6
STEP = 2e-6


def exponential_step(time, start_value, final_value):
    decay = np.exp(-np.clip(time - STEP, 0, None) / TAU)
    return final_value + (start_value - final_value) * decay


def test_settling_rising_and_falling():
    time = uneven_times(30e-6, 20e-9, seed=7)
    expected = TAU * math.log(100)
    rising = exponential_step(time, 0.0, 1.0)
    falling = exponential_step(time, 2.0, 1.0)
    assert settling_time(time, rising, STEP) == pytest.approx(expected, rel=0.005)
    assert settling_time(time, falling, STEP) == pytest.approx(expected, rel=0.005)
    assert settling_time(time, falling, STEP, final=1.0) == pytest.approx(expected, rel=0.005)


def test_settling_takes_last_entry():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10.0])
    signal = np.array([0, 0, 1, 1, 1.05, 1.05, 1, 1, 1, 1, 1.0])
    assert settling_time(time, signal, 1.0) == pytest.approx(4.8, rel=1e-9)
    assert settling_time(time, 2 - signal, 1.0) == pytest.approx(4.8, rel=1e-9)


def test_settling_final_from_window():
    time = np.linspace(0, 10, 1001)
    signal = np.where(time < 2, 0.0, 1.0) + 0.001 * np.sin(2 * math.pi * 5 * time)
    assert settling_time(time, signal, 1.0, average=2.0) == pytest.approx(1.0, abs=0.011)


def test_settling_failures():
    time = uneven_times(6e-6, 20e-9, seed=8)
    rising = exponential_step(time, 0.0, 1.0)
    with pytest.raises(MeasurementError, match="not settled"):
        settling_time(time, rising, STEP, final=1.0)
    with pytest.raises(MeasurementError, match="outside the record"):
        settling_time(time, rising, 7e-6)
    with pytest.raises(MeasurementError, match="never leaves"):
        settling_time(time, np.ones(time.size), STEP)
    with pytest.raises(MeasurementError, match="zero"):
        settling_time(time, rising - 1.0, STEP, final=0.0)


def test_settling_of_ngspice_rc():
    time, (out, _) = read_real(CASES / "meas_rc_tran.txt", count=2)
    assert settling_time(time, out, 1e-6, final=1.0) == pytest.approx(1e-6 * math.log(100), rel=0.01)


# ----------------------------------------------------------------------------
# Worst case and model error
# ----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert worst([1.5, 4.0], max) == 4.0
    assert worst([4.0, 1.5], max) == 4.0
    assert worst([1.5, 4.0], min) == 1.5
    assert worst([4.0, 1.5], min) == 1.5
    assert worst_entry({"tt": 199.0, "ss_hot": 211.0}, max) == ("ss_hot", 211.0)
    assert worst_entry({"ss_hot": 211.0, "tt": 199.0}, max) == ("ss_hot", 211.0)
    assert worst_entry({"ff_cold": 186.0, "tt": 199.0}, min) == ("ff_cold", 186.0)
    assert worst_entry({"tt": 199.0, "ff_cold": 186.0}, min) == ("ff_cold", 186.0)


def test_worst_failures():
    with pytest.raises(MeasurementError):
        worst([], max)
    with pytest.raises(MeasurementError):
        worst([1.0, float("nan")], max)
    with pytest.raises(MeasurementError):
        worst([1.0, 2.0], sorted)


def test_fc_err_pct_is_absolute():
    assert fc_err_pct(180e3, 200e3) == pytest.approx(10.0, rel=1e-12)
    assert fc_err_pct(220e3, 200e3) == pytest.approx(10.0, rel=1e-12)
    assert fc_err_pct(200e3, 180e3) == pytest.approx(11.111, rel=1e-4)
    with pytest.raises(MeasurementError):
        fc_err_pct(200e3, 0.0)
    with pytest.raises(MeasurementError):
        fc_err_pct(float("nan"), 200e3)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_flat_noise_integral():
    freq = log_sweep(0.1, 1e6, per_decade=20)
    density = np.full(freq.size, 10e-9)
    expected = 10e-9 * math.sqrt(200e3 - 1)
    assert integrated_noise_rms(freq, density, 1.0, 200e3) == pytest.approx(expected, rel=1e-6)


def test_flicker_noise_integral():
    freq = log_sweep(0.1, 1e6, per_decade=20)
    density = 100e-9 / np.sqrt(freq)
    expected = 100e-9 * math.sqrt(math.log(200e3))
    assert integrated_noise_rms(freq, density, 1.0, 200e3) == pytest.approx(expected, rel=1e-6)


def test_noise_failures():
    freq = log_sweep(10.0, 1e6, per_decade=20)
    density = np.full(freq.size, 10e-9)
    with pytest.raises(MeasurementError, match="not covered"):
        integrated_noise_rms(freq, density, 1.0, 200e3)
    with pytest.raises(MeasurementError, match="empty"):
        integrated_noise_rms(freq, density, 200e3, 100e3)
    with pytest.raises(MeasurementError, match="negative"):
        integrated_noise_rms(freq, -density, 100.0, 200e3)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole_loop(freq, dc_gain=1000.0, first=100.0, second=100e3):
    s = 1j * freq
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_poles():
    first, second, dc_gain = 100.0, 100e3, 1000.0
    freq = log_sweep(1.0, 100e6)
    loop = two_pole_loop(freq, dc_gain, first, second)

    # Unity gain from (1 + x/p1^2)(1 + x/p2^2) = A0^2 with x = f^2
    a, b = 1 / first ** 2, 1 / second ** 2
    roots = [root.real for root in np.roots([a * b, a + b, 1 - dc_gain ** 2])
             if abs(root.imag) < 1e-9 and root.real > 0]
    crossing = math.sqrt(roots[0])
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    assert 45 < expected < 60

    assert phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.2)


def test_loop_gain_at_frequency():
    freq = log_sweep(1.0, 100e6)
    loop = two_pole_loop(freq)
    expected = 20 * math.log10(1000 / abs((1 + 10j) * (1 + 0.01j)))
    assert gain_db_at(freq, loop, 1e3) == pytest.approx(expected, abs=0.01)


def test_loop_failures():
    freq = log_sweep(1.0, 100e6)
    loop = two_pole_loop(freq)
    with pytest.raises(MeasurementError, match="sign"):
        phase_margin_deg(freq, -loop)
    with pytest.raises(MeasurementError, match="complex"):
        phase_margin_deg(freq, np.abs(loop))
    with pytest.raises(MeasurementError, match="no downward crossing"):
        phase_margin_deg(freq[:300], loop[:300])
    with pytest.raises(MeasurementError, match="outside"):
        gain_db_at(freq, loop, 0.5)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_complex_file_layout():
    freq, vectors, names = read_wrdata(CASES / "meas_rc_ac_names.txt", count=2,
                                       complex_values=True, single_scale=True)
    assert names == ["v(out)", "v(in)"]
    plain_freq, plain = read_complex(CASES / "meas_rc_ac.txt", count=2)
    assert np.array_equal(freq, plain_freq)
    assert np.allclose(vectors[0], plain[0])
    assert abs(vectors[0][0] - (9.99960523e-01 - 6.28293727e-03j)) < 1e-9


def test_layout_mismatch_is_refused():
    with pytest.raises(MeasurementError, match="repeat the scale"):
        read_real(CASES / "meas_rc_ac.txt")
    with pytest.raises(MeasurementError, match="expected"):
        read_complex(CASES / "meas_rc_ac.txt", count=1)


def test_empty_arrays_raise():
    with pytest.raises(MeasurementError):
        cutoff_hz([], [])
    with pytest.raises(MeasurementError):
        dc_gain_db([], [])
    with pytest.raises(MeasurementError):
        thd_dbc([], [], 50e3)
    with pytest.raises(MeasurementError):
        settling_time([], [], 0.0)
    with pytest.raises(MeasurementError):
        integrated_noise_rms([], [], 1.0, 200e3)


@pytest.mark.parametrize("name, message", [
    ("meas_missing.txt", "no such file"),
    ("meas_empty.txt", "empty"),
    ("meas_header_only.txt", "no data"),
    ("meas_garbled.txt", "not a number"),
    ("meas_nan.txt", "not a number"),
    ("meas_ragged.txt", "columns"),
    ("meas_backwards.txt", "not strictly increasing"),
])
def test_bad_files_raise(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_real(CASES / name)
