# ----------------------------------------------------------------------------
# test_noise_blocks.py   noise by block from the noise summary
# ----------------------------------------------------------------------------
import math

import pytest

from lact_meas import MeasurementError, noise_by_block, noise_totals

BLOCKS = {"rgc": ["xcore.xrgcp.", "xcore.xrgcn."], "int1": ["xcore.xint1."]}


def summary(devices, total=None):
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in devices.values()))
    lines = [f"inoise_total = {total:.6e}"]
    for name, value in devices.items():
        # MOS with dots, resistors with underscores, as ngspice prints them
        mark = "." if name.startswith("m.") else "_"
        part = "id" if name.startswith("m.") else "thermal"
        lines.append(f"inoise_total{mark}{name} = {value:.6e}")
        lines.append(f"inoise_total{mark}{name}{mark}{part} = {value * 0.9:.6e}")
        lines.append(f"inoise_total{mark}{name}{mark}1overf = {value * 0.4:.6e}")
    return "\n".join(lines) + "\n"


DEVICES = {
    "m.xcore.xrgcp.xm3.msky130_fd_pr__nfet_01v8_lvt": 30e-6,
    "m.xcore.xrgcn.xm3.msky130_fd_pr__nfet_01v8_lvt": 40e-6,
    "m.xcore.xint1.xmdp.msky130_fd_pr__nfet_01v8_lvt": 120e-6,
    "r.xcore.xbias.xr1.r0": 10e-6,
}


def test_totals_leave_out_parts():
    total, devices = noise_totals(summary(DEVICES))
    assert total == pytest.approx(math.sqrt(30**2 + 40**2 + 120**2 + 10**2) * 1e-6, rel=1e-5)
    assert devices == pytest.approx(DEVICES, rel=1e-5)


@pytest.mark.parametrize("order", [list(DEVICES), list(reversed(DEVICES))])
def test_blocks_add_in_power(order):
    devices = {name: DEVICES[name] for name in order}
    total, parsed = noise_totals(summary(devices))
    blocks = noise_by_block(total, parsed, BLOCKS)
    assert blocks["rgc"] == pytest.approx(50e-6, rel=1e-4)
    assert blocks["int1"] == pytest.approx(120e-6, rel=1e-4)
    assert blocks["other"] == pytest.approx(10e-6, rel=1e-4)


def test_summary_failures():
    with pytest.raises(MeasurementError, match="no inoise_total"):
        noise_totals("")
    with pytest.raises(MeasurementError, match="no device"):
        noise_totals("inoise_total = 1e-4\n")
    with pytest.raises(MeasurementError, match="not a number"):
        noise_totals("inoise_total = 1e-4\ninoise_total_r1 = 1.2.3\n")
    with pytest.raises(MeasurementError, match="not a noise voltage"):
        noise_totals("inoise_total = 1e-4\ninoise_total_r1 = nan\n")
    with pytest.raises(MeasurementError, match="not a device"):
        noise_totals("inoise_total = 1e-4\ninoise_totalr1 = 1e-5\n")
    total, devices = noise_totals(summary(DEVICES, total=80e-6))
    with pytest.raises(MeasurementError, match="adds to"):
        noise_by_block(total, devices, BLOCKS)
