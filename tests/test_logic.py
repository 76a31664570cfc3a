# ----------------------------------------------------------------------------
# test_logic.py   Controller benches in Icarus and in ngspice
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic.py"
RTL = ROOT / "rtl" / "lact_ctrl.sv"
DECK = ROOT / "benches" / "ctrl_cosim.sp"


def run_bench(*arguments):
    result = subprocess.run([sys.executable, str(BENCH), *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}


def test_controller_passes():
    figures = run_bench()
    assert figures == {"failures": 0, "reset_unknowns": 0}


def test_bench_catches_decision_on_fire_edge(tmp_path):
    # Move the latch strobe onto the rising edge, so that fire rises on the
    # same edge that registers cmp and every decision is one bit stale.
    source = RTL.read_text()
    strobe = "always_ff @(negedge clk or negedge awake)"
    assert source.count(strobe) == 1
    mutant = tmp_path / "lact_ctrl.sv"
    mutant.write_text(source.replace(strobe, "always_ff @(posedge clk or negedge awake)"))

    figures = run_bench("--rtl", str(mutant), "--build", str(tmp_path / "build"))
    assert figures["failures"] > 0
    log = (tmp_path / "build" / "lact_ctrl_tb.log").read_text()
    assert re.search(r"code is \d+, expected \d+", log)


def test_cosim_deck(tmp_path):
    image = tmp_path / "lact_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "lact_ctrl", str(RTL)], check=True, timeout=120)
    deck = tmp_path / "ctrl_cosim.sp"
    deck.write_text(DECK.read_text().replace("$ROOT/build/rtl/lact_ctrl.vvp", str(image)))

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "failed" not in output.lower()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", output, re.M)}
    assert round(figures["code"]) == 45
    assert 54.50 < figures["ready_us"] < 54.52
