# ----------------------------------------------------------------------------
# test_model_swap.py   trip code between codes and parameter swaps
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_swap  # noqa: E402

LSB = 10e-9
BASE = 0.5e-6


def card():
    values = {"nvtref": 0.038, "vos": 0.0, "crep": 8e-12, "crep_drawn": 7.7e-12, "cnode1": 2.4e-12,
              "cnode2": 2.3e-12, "c1p": 12.6e-12, "c1n": 12.6e-12, "c2p": 12.5e-12, "c2n": 12.5e-12}
    for name, _ in model_swap.OUTPUTS:
        values[f"{name}_0"] = BASE
        values.update({f"{name}_w{index}": LSB * (1 << index) for index in range(6)})
    return values


def test_fraction_lands_on_the_trip():
    values = card()
    code = model_swap.continuous_code(values)
    trip = 4 * math.log(8) * values["nvtref"]
    assert (BASE + code * LSB) * model_swap.RAMP_TIME / values["crep"] == pytest.approx(trip)


def test_offset_moves_the_trip_up():
    values = card()
    values["vos"] = 5e-3
    code = model_swap.continuous_code(values)
    trip = 4 * math.log(8) * values["nvtref"] + 5e-3
    assert (BASE + code * LSB) * model_swap.RAMP_TIME / values["crep"] == pytest.approx(trip)
    assert code > model_swap.continuous_code(card())


def test_fraction_outside_the_dac_fails():
    values = card()
    values["crep"] *= 10
    with pytest.raises(model_swap.BenchError):
        model_swap.continuous_code(values)


def test_held_outputs_interpolate_between_codes():
    held = model_swap.at_fraction(card(), 20.25)
    assert held["ix1_0"] == pytest.approx(BASE + 20.25 * LSB)
    assert all(held[f"irep_w{index}"] == 0 for index in range(6))


def test_mim_swap_keeps_the_node_capacitance():
    own, reference = card(), card()
    reference.update({"c1p": 11.0e-12, "cnode1": 2.0e-12, "crep_drawn": 7.0e-12, "crep": 7.3e-12})
    swapped = model_swap.swapped(own, reference, ["mim"])
    assert swapped["c1p"] == pytest.approx(11.4e-12)
    assert swapped["crep"] == pytest.approx(7.0e-12 + 0.3e-12)
    assert swapped["cnode1"] == own["cnode1"]


@pytest.mark.parametrize("half, shift", [(-0.5, -0.5), (0.5, 0.5)])
def test_copy_trip_removes_the_replica_offset(half, shift):
    values = card()
    # a replica at 5/6 of IX with its fixed group moved by half an LSB
    values["irep_0"] = 5 / 6 * (BASE + half * LSB)
    values.update({f"irep_w{index}": 5 / 6 * LSB * (1 << index) for index in range(6)})
    assert model_swap.copy_trip(values, 20.3) == pytest.approx(20.3 + shift)


def test_copy_trip_of_an_exact_copy_is_the_fraction():
    assert model_swap.copy_trip(card(), 17.8) == pytest.approx(17.8)
