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


def nets(cell):
    """Drain, gate, source and body of every device, by name."""
    text = re.sub(r"\n\+", " ", (CELLS / f"{cell}.spice").read_text())
    return {words[0]: words[1:5] for words in map(str.split, text.splitlines())
            if len(words) > 5 and words[0].upper().startswith("X")}


def test_every_loop_and_reference_device_is_one_unit():
    units = set()
    for cell in UNIT_CELLS:
        terminals = nets(cell)
        lvt = [(name, values) for name, model, values in devices(cell) if model == LVT]
        assert lvt, f"{cell} has no {LVT} device"
        for name, values in lvt:
            # A neutraliser has drain, source and body on one node and is
            # sized as a capacitor, not as a loop unit.
            drain, gate, source, body = terminals[name]
            if drain == source == body and values["w"] != "40":
                continue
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
    # a diode's gate may sit one follower Vgs below its drain
    followers = {(words[2], words[3]) for words in map(str.split, text.splitlines())
                 if len(words) > 5 and words[0].upper().startswith("X") and "nfet" in words[5]}
    diodes = {gate for _, drain, gate, _, _ in pmos if drain == gate or (drain, gate) in followers}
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
    mirrors = {name for name, _, _ in mirror_devices("lact_integrator")}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[5] == "sky130_fd_pr__pfet_01v8" and words[0] in mirrors:
            lines[index] = line.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", 1)
            break
    else:
        pytest.fail("no pfet_01v8 mirror in lact_integrator")
    (tmp_path / "lact_integrator.spice").write_text("".join(lines))
    monkeypatch.setattr(__import__(__name__), "CELLS", tmp_path)
    with pytest.raises(AssertionError):
        check_integrator_mirrors()


# ----------------------------------------------------------------------------
# Current DAC
# ----------------------------------------------------------------------------
DAC_LEVEL = ROOT / "spice" / "lact_dac.spice"
MAIN_OUTPUTS = ["o1fp", "o1gp", "o1fn", "o1gn", "o1x", "o1b", "o2fp", "o2gp", "o2fn", "o2gn", "o2x", "o2b"]
DAC_PORTS = (["vdd", "vss", "en", "nbias", "boost", "pd"] + [f"d{bit}" for bit in range(6)]
             + [f"b{bit}b" for bit in range(6)] + MAIN_OUTPUTS + ["rep"])
FINGER_W = 0.5
SOURCE_L = 4.0
CASCODE_L = 1.0


def mos(cell):
    """Name, drain, gate, source and parameters of every MOS in a cell."""
    text = re.sub(r"\n\+", " ", (CELLS / f"{cell}.spice").read_text())
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and "fet" in words[5]:
            values = {key.lower(): value for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", line)}
            found.append((words[0], words[1], words[2], words[3], values))
    return found


def number(text, fingers, fixed_units=32):
    expression = text.strip("'")
    assert re.fullmatch(r"[0-9.*/+\- ()a-z_]+", expression), expression
    return float(eval(expression, {"__builtins__": {}}, {"fingers": fingers, "fixed_units": fixed_units}))


def check_dac_output(fingers):
    devices = mos("lact_dac_out")
    sources = [device for device in devices if device[2] == "vdp"]
    cascodes = [device for device in devices if device[2] == "vdc"]
    switches = [device for device in devices if device[2] not in ("vdp", "vdc")]

    # every source and cascode is unit fingers
    drains = {}
    for name, drain, _, _, values in sources:
        width, count = number(values["w"], fingers), number(values["nf"], fingers)
        assert width == FINGER_W * count and float(values["l"]) == SOURCE_L, f"{name} is {width}/{count} fingers"
        drains[drain] = count
    assert sorted(drains.values()) == sorted([32 * fingers] + [2 ** bit * fingers for bit in range(6)]), drains
    for name, _, _, source, values in cascodes:
        width, count = number(values["w"], fingers), number(values["nf"], fingers)
        assert width == FINGER_W * count and float(values["l"]) == CASCODE_L, f"{name} is {width}/{count} fingers"
        assert drains.get(source) == count, f"{name} has {count} fingers over a group of {drains.get(source)}"
    assert len(cascodes) == len(sources) == 7

    # one output and one dump switch a bit
    assert len(switches) == 12, [name for name, *_ in switches]
    for name, _, _, _, values in switches:
        assert (values["w"], values["l"]) == ("0.42", "0.15"), name


def test_dac_output_groups_are_unit_fingers():
    for fingers in (6, 5):
        check_dac_output(fingers)


def test_dac_line_diodes_are_unit_fingers():
    on_line = [device for device in mos("lact_dac_bias") if device[2] in ("vdp", "vdp_search")]
    assert len(on_line) == 5, [name for name, *_ in on_line]
    for name, _, _, _, values in on_line:
        width, count = float(values["w"]), float(values["nf"])
        assert width == FINGER_W * count and float(values["l"]) == SOURCE_L, f"{name} is {width}/{count} fingers"


def check_line_groups(devices):
    """Each line's search group must carry the kept group's current density,
    so that the line voltage holds when the search group leaves: identical
    sinks in the ratio of the diodes' widths, behind switches of the same
    width per sink."""
    def size(device):
        values = device[4]
        return float(values["w"]), float(values["l"])

    def diodes(gate):
        return [device for device in devices if device[2] == gate and device[1] == gate]

    def sinks(drain):
        return [device for device in devices if device[1] == drain and device[2] == "nbias"]

    def switch(line, node):
        found = [device for device in devices if {device[1], device[3]} == {line, node} and device[2] != "nbias"]
        assert len(found) == 1, f"{len(found)} switches from {line} to {node}"
        return found[0]

    for line in ("vdp", "vdc"):
        kept, search = diodes(line), diodes(f"{line}_search")
        kept_sinks, search_sinks = sinks(f"{line}_kept"), sinks(f"{line}_search_sink")
        assert len(kept) == len(search) == 1, line
        assert kept_sinks and search_sinks, f"{line} lacks a kept or a search sink"
        unit = size(kept_sinks[0])
        assert all(size(sink) == unit for sink in kept_sinks + search_sinks), f"{line} sinks differ"
        kept_w, kept_l = size(kept[0])
        search_w, search_l = size(search[0])
        assert search_l == kept_l, line
        assert search_w * len(kept_sinks) == pytest.approx(kept_w * len(search_sinks)), line
        kept_switch = size(switch(line, f"{line}_kept"))
        search_switch = size(switch(f"{line}_search", f"{line}_search_sink"))
        assert kept_switch[1] == search_switch[1], line
        assert kept_switch[0] / len(kept_sinks) == pytest.approx(search_switch[0] / len(search_sinks)), line


def test_dac_line_search_groups_keep_the_density():
    check_line_groups(mos("lact_dac_bias"))


def test_dac_line_rule_catches_a_search_sink_of_another_width():
    devices = [(name, drain, gate, source, dict(values, w="10") if name.upper() == "XMNRX" else values)
               for name, drain, gate, source, values in mos("lact_dac_bias")]
    with pytest.raises(AssertionError):
        check_line_groups(devices)


def test_dac_unit_rule_catches_a_wider_finger(tmp_path, monkeypatch):
    source = (CELLS / "lact_dac_out.spice").read_text()
    bad = source.replace("W='2*fingers' nf='4*fingers'", "W='2.5*fingers' nf='4*fingers'", 1)
    assert bad != source
    (tmp_path / "lact_dac_out.spice").write_text(bad)
    monkeypatch.setattr(__import__(__name__), "CELLS", tmp_path)
    with pytest.raises(AssertionError):
        check_dac_output(6)


def check_dac_level(text):
    text = re.sub(r"\n\+", " ", text)
    header = re.search(r"^\.subckt lact_dac (.*)$", text, re.MULTILINE)
    assert header and header.group(1).split() == DAC_PORTS, "lact_dac ports differ from lact_core's"
    outputs, biases = {}, 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = next(word for word in words[1:] if word.startswith("lact_"))
        if cell == "lact_dac_bias":
            biases += 1
        elif cell == "lact_dac_out":
            nodes = words[1:words.index(cell)]
            assert len(nodes) == 17, f"{words[0]} has {len(nodes)} nodes"
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            assert nodes[-1] not in outputs, f"{nodes[-1]} is driven twice"
            outputs[nodes[-1]] = (values.get("fingers"), values.get("fixed_units", "32"))
    assert biases == 1, f"{biases} bias leaves"
    # The replica's fixed group is 26 units, and the half unit in the bias
    # leaf brings it to 26.5, so the search rounds to the nearest code.
    assert outputs == {**{name: ("6", "32") for name in MAIN_OUTPUTS}, "rep": ("5", "26")}, outputs


def test_dac_level_has_thirteen_outputs():
    check_dac_level(DAC_LEVEL.read_text())


def test_dac_level_rule_catches_a_missing_output():
    text = DAC_LEVEL.read_text()
    bad = re.sub(r"^xo2b .*\n", "", text, flags=re.MULTILINE)
    assert bad != text
    with pytest.raises(AssertionError):
        check_dac_level(bad)


def test_dac_level_rule_catches_a_full_replica_fixed_group():
    text = DAC_LEVEL.read_text()
    bad = re.sub(r"(^xrep .*) fixed_units=26", r"\g<1>", text, flags=re.MULTILINE)
    assert bad != text
    with pytest.raises(AssertionError):
        check_dac_level(bad)


def test_dac_level_rule_catches_the_replica_at_the_main_ratio():
    text = DAC_LEVEL.read_text()
    bad = re.sub(r"(^xrep .*fingers=)5", r"\g<1>6", text, flags=re.MULTILINE)
    assert bad != text
    with pytest.raises(AssertionError):
        check_dac_level(bad)
