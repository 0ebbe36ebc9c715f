import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD = """FAIL at 4626 ns: 448.5 after reset: data 448 expected
failures = 3
unknown_outputs = 17
tb/imasar_sar_tb.sv:185: $finish called at 62635000 (1ps)
"""


def test_good_output():
    assert logic.parse(GOOD) == {"failures": 3, "unknown_outputs": 17}


def test_unequal_values_not_swapped():
    text = "failures = 0\nunknown_outputs = 2\n"
    assert logic.parse(text) == {"failures": 0, "unknown_outputs": 2}


@pytest.mark.parametrize("drop", ["failures = 3\n", "unknown_outputs = 17\n"])
def test_missing_line(drop):
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD.replace(drop, ""))


@pytest.mark.parametrize(
    "garbled",
    ["failures = three\n", "failures = -1\n", "failures = 3 x\n", "failures =\n"],
)
def test_garbled_line(garbled):
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD.replace("failures = 3\n", garbled))


def test_repeated_line():
    with pytest.raises(logic.BenchError):
        logic.parse(GOOD + "failures = 0\n")
