# ----------------------------------------------------------------------------
# test_device_lookup.py   integrator devices found by their nets
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from simulate import BenchError, device  # noqa: E402

NETLIST = Path(__file__).resolve().parent / "cases" / "probe_cells.spice"


def test_drain_and_source_in_order():
    assert device(NETLIST, "lact_integrator", "ocp", "cp", "vss", "nfet_01v8_lvt") == "x2"


def test_drain_and_source_exchanged():
    assert device(NETLIST, "lact_integrator", "ix", "ix", "deg_msxd", "nfet_01v8") == "x0"


def test_other_subcircuit_is_not_searched():
    assert device(NETLIST, "lact_split", "ix", "ix", "deg_msxd", "nfet_01v8") == "xmq"


def test_schematic_netlist():
    netlist = ROOT / "build" / "cells" / "lact_integrator.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make netlists")
    assert device(netlist, "lact_integrator", "ix", "ix", "deg_msxd", "nfet_01v8") == "xmsxd"
    assert device(netlist, "lact_integrator", "ocn", "cn", "vss", "nfet_01v8_lvt") == "xmon"


@pytest.mark.parametrize("nets, model", [
    (("ocp", "cp", "vdd"), "nfet_01v8_lvt"),
    (("ocp", "cp", "vss"), "nfet_01v8"),
    (("cp", "ocp", "vss"), "nfet_01v8_lvt"),
])
def test_missing_device_fails(nets, model):
    with pytest.raises(BenchError):
        device(NETLIST, "lact_integrator", *nets, model)


def test_two_matches_fail():
    with pytest.raises(BenchError):
        device(NETLIST, "lact_integrator", "odp", "odp", "vdd", "pfet_01v8")


def test_missing_subcircuit_fails():
    with pytest.raises(BenchError):
        device(NETLIST, "lact_output", "ocp", "cp", "vss", "nfet_01v8_lvt")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        device(tmp_path / "absent.spice", "lact_integrator", "ocp", "cp", "vss", "nfet_01v8_lvt")
