import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import settling  # noqa: E402

LSB = 1.5 / 1024
TAP = 1.5 / 32


def settle_table(residues, vx=0.9):
    """A settling run whose taps sit exactly on the string and whose pm misses its tap by residues[name][bit]."""
    decisions = [model.SETTLE_FIRST_DECISION_S + n * model.PERIOD_S for n in range(10)]
    scale = np.array([0.0, *decisions, decisions[-1] + 20e-9])
    table = {"scale": scale}
    for node in model.settle_nodes():
        if node.startswith(("xa.", "xb.")) and not node.endswith(".vx"):
            tail = node.split(".")[1]
            tap = 0 if tail in ("rlm", "rll") else int(tail[1:])
            table[f"v({node})"] = np.full(len(scale), tap * TAP)
        else:
            table[f"v({node})"] = np.full(len(scale), vx)
    for name in model.SETTLE_PATHS:
        plate = np.zeros(len(scale))
        for n, (_, now) in enumerate(model.settle_steps(name)["msb"]):
            plate[n + 1] = now * TAP + residues.get(name, {}).get(9 - n, 0.0)
        plate[0], plate[-1] = plate[1], plate[-2]
        table[f"v(pm{name})"] = plate
    return table


def test_residue_of_pm_is_read_at_its_decision():
    _, _, vx_range, residue = model.settle_figures(settle_table({"a": {7: 0.2e-3}}), 1.7)
    assert residue[7] == pytest.approx(0.2e-3, abs=1e-9)
    assert all(value == pytest.approx(0, abs=1e-9) for bit, value in enumerate(residue) if bit != 7)
    assert vx_range == pytest.approx((0.9, 0.9))


@pytest.mark.parametrize("first,second", [(-0.3e-3, 0.2e-3), (0.2e-3, -0.3e-3)])
def test_larger_residue_of_the_two_paths_is_kept_with_its_sign(first, second):
    _, _, _, residue = model.settle_figures(settle_table({"a": {4: first}, "b": {4: second}}), 1.7)
    assert residue[4] == pytest.approx(-0.3e-3, abs=1e-9)


def test_vx_beyond_vdd_fails():
    with pytest.raises(model.BlockError):
        model.settle_figures(settle_table({}, vx=1.75), 1.7)


def test_table_without_a_plate_fails():
    table = settle_table({})
    del table["v(pmb)"]
    with pytest.raises(model.BlockError):
        model.settle_figures(table, 1.7)


def test_figures_give_the_worst_residue_in_lsb_and_its_bit():
    residue = [0.0] * 10
    residue[7] = 0.25e-3
    result = settling.figures(residue, (0.6, 1.1), 1.5)
    assert result["settle_residue_lsb"] == pytest.approx(0.25e-3 / LSB)
    assert result["settle_residue_bit"] == 7


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_largest_magnitude_in_either_order(order):
    residue = [0.0] * 10
    residue[2], residue[8] = -0.3e-3 * order, 0.2e-3 * order
    result = settling.figures(residue, (0.6, 1.1), 1.5)
    assert result["settle_residue_bit"] == 2
    assert result["settle_residue_lsb"] == pytest.approx(0.3e-3 / LSB)


def test_figures_need_ten_decisions():
    with pytest.raises(model.BlockError):
        settling.figures([0.0] * 9, (0.6, 1.1), 1.5)
