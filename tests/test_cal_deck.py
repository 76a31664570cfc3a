# ----------------------------------------------------------------------------
# test_cal_deck.py   calibration deck names no absolute checkout path
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import simulate  # noqa: E402


@pytest.fixture
def run_folder(monkeypatch):
    # Laid out as signoff lays out a run, inside the checkout
    base = ROOT / "build" / "test_cal_deck"
    work = base / "Run_Folder"
    work.mkdir(parents=True, exist_ok=True)
    header = base / "header.spice"
    netlist = base / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return work


def test_deck_names_no_absolute_checkout_path(run_folder):
    deck = cal.calibration_deck(str(run_folder), 1.8)
    assert str(ROOT) not in deck
    assert not re.search(r'(\.include|sim_args=\[")\s*/', deck)


def test_controller_image_is_linked_and_named_relatively(run_folder):
    deck = cal.calibration_deck(str(run_folder), 1.8)
    model = next(line for line in deck.splitlines() if line.startswith(".model lact_ctrl"))
    assert f'sim_args=["{simulate.IMAGE}"]' in model
    assert model == model.lower()
    link = run_folder / simulate.IMAGE
    assert link.resolve() == (ROOT / "build" / "rtl" / "lact_ctrl.vvp").resolve()


def test_includes_resolve_from_the_run_folder(run_folder):
    deck = cal.calibration_deck(str(run_folder), 1.8)
    for line in deck.splitlines():
        if line.startswith(".include"):
            assert (run_folder / line.split(None, 1)[1]).resolve().is_file(), line


def test_missing_header_setting_fails(run_folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(simulate.BenchError):
        cal.calibration_deck(str(run_folder), 1.8)
