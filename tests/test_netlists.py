# ----------------------------------------------------------------------------
# test_netlists.py   translinear unit and netlist rules
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "cells"
UNIT_CELLS = ["lact_integrator", "lact_reference"]
LVT = "sky130_fd_pr__nfet_01v8_lvt"


@pytest.fixture(scope="module", autouse=True)
def netlists():
    subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True)


def devices(cell):
    text = (CELLS / f"{cell}.spice").read_text()
    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line))
        values = {key.lower(): value for key, value in values.items()}
        found.append((words[0], model, values))
    return found


def test_every_loop_and_reference_device_is_one_unit():
    units = set()
    for cell in UNIT_CELLS:
        lvt = [(name, values) for name, model, values in devices(cell) if model == LVT]
        assert lvt, f"{cell} has no {LVT} device"
        for name, values in lvt:
            units.add((values["w"], values["l"], values.get("nf", "1"), values.get("m", "1"),
                       values.get("mult", "1")))
    assert units == {("40", "4", "1", "1", "1")}, units


def test_unit_rule_catches_a_different_size(tmp_path, monkeypatch):
    source = (CELLS / "lact_integrator.spice").read_text()
    bad = source.replace("L=4 W=40", "L=4 W=20", 1)
    assert bad != source
    (tmp_path / "lact_integrator.spice").write_text(bad)
    (tmp_path / "lact_reference.spice").write_text((CELLS / "lact_reference.spice").read_text())
    monkeypatch.setattr(__import__(__name__), "CELLS", tmp_path)
    with pytest.raises(AssertionError):
        test_every_loop_and_reference_device_is_one_unit()


def test_every_mos_has_junction_areas():
    for path in sorted(CELLS.glob("*.spice")):
        for name, model, values in devices(path.stem):
            if "fet" in model:
                missing = [key for key in ("ad", "as", "pd", "ps") if key not in values]
                assert not missing, f"{path.stem}/{name} lacks {missing}"


def test_no_multiplier_on_matched_devices():
    for path in sorted(CELLS.glob("*.spice")):
        for name, model, values in devices(path.stem):
            assert values.get("m", "1") == "1" and values.get("mult", "1") == "1", f"{path.stem}/{name}"


def mirror_devices(cell):
    """Every PMOS whose gate is the drain of a diode-connected PMOS."""
    text = re.sub(r"\n\+", " ", (CELLS / f"{cell}.spice").read_text())
    pmos = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and "pfet" in words[5]:
            values = {key.lower(): value for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", line)}
            pmos.append((words[0], words[1], words[2], words[5], values))
    diodes = {gate for _, drain, gate, _, _ in pmos if drain == gate}
    return [(name, model, values) for name, drain, gate, model, values in pmos if gate in diodes]


def check_integrator_mirrors():
    mirrors = mirror_devices("lact_integrator")
    assert mirrors, "lact_integrator has no PMOS mirror"
    for name, model, values in mirrors:
        assert model == "sky130_fd_pr__pfet_01v8", f"{name} is {model}"
        width, length = float(values["w"]), float(values["l"])
        assert length == 2 and 2 <= width <= 10, f"{name} is W/L {width}/{length}"


def test_integrator_mirrors_are_pfet_01v8():
    check_integrator_mirrors()


def test_mirror_rule_catches_an_lvt_mirror(tmp_path, monkeypatch):
    source = (CELLS / "lact_integrator.spice").read_text()
    lines = source.splitlines(keepends=True)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[5] == "sky130_fd_pr__pfet_01v8" and words[1] == words[2]:
            lines[index] = line.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", 1)
            break
    else:
        pytest.fail("no diode-connected pfet_01v8 in lact_integrator")
    (tmp_path / "lact_integrator.spice").write_text("".join(lines))
    monkeypatch.setattr(__import__(__name__), "CELLS", tmp_path)
    with pytest.raises(AssertionError):
        check_integrator_mirrors()
