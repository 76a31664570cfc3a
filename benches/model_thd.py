#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_thd.py   THD against frequency from the calibrated model
# ----------------------------------------------------------------------------
from pathlib import Path

from simulate import SOURCE, bench_entry, setting
from cal import sine_response
from model import extract_and_calibrate, model_includes
from lact_meas import dac_current, thd_dbc

FREQUENCIES = [10e3, 20e3, 50e3, 100e3, 150e3, 200e3]
PERIODS = 8
KEPT = 4
POINTS_PER_PERIOD = 500


def distortion(work, vdd, code, parameters, frequency):
    # Peak current in each input resistor is half the calibrated IX, as in cal.
    ix = dac_current(parameters["ix1_0"], [parameters[f"ix1_w{index}"] for index in range(6)], code)
    amplitude = ix * (SOURCE + parameters["rin"])
    step = 1 / frequency / POINTS_PER_PERIOD
    name = f"thd_{frequency / 1e3:g}k"
    time, signal = sine_response(work, name, "model THD", model_includes(work, vdd, parameters), vdd, code,
                                 amplitude, frequency, step, PERIODS / frequency, step)
    keep = time >= (PERIODS - KEPT - 0.5) / frequency
    return thd_dbc(time[keep], signal[keep], frequency, periods=KEPT), amplitude


def main():
    work = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))

    code, parameters = extract_and_calibrate(work, vdd)
    rows = []
    for frequency in FREQUENCIES:
        thd, amplitude = distortion(work, vdd, code, parameters, frequency)
        rows.append((frequency, thd))
        print(f"thd_{frequency / 1e3:g}k_dbc = {thd:.6g}")
    print(f"code = {code}")
    print(f"drive_mv = {amplitude * 1e3:.6g}")

    table = ["The table gives THD of the differential output from the model, calibrated at "
             f"{setting('SIGNOFF_CORNER')} to code {code}, with {amplitude * 1e3:.1f} mV peak "
             "of differential drive (half of IX in each input resistor).", "",
             "| frequency, kHz | THD, dBc |", "|---|---|"]
    table += [f"| {frequency / 1e3:g} | {thd:.1f} |" for frequency, thd in rows]
    (Path(work) / "thd.md").write_text("\n".join(table) + "\n")


if __name__ == "__main__":
    bench_entry("model_thd", main)
