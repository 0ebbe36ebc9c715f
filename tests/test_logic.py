import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

RESET_NAMES = ("failures", "unknown_outputs")

RESET = """FAIL at 4626 ns: 448.5 after reset: data 448 expected
failures = 3
unknown_outputs = 17
tb/imasar_sar_tb.sv:185: $finish called at 62635000 (1ps)
"""

MODEL = """FAIL at 4636 ns: 448.5 after reset: data 448 expected (sample 1, code 512, data 449, done 1)
failures = 5
tb/imasar_model_logic_tb.sv:180: $finish called at 142645000 (1ps)
"""


def test_good_output():
    assert logic.parse(RESET, RESET_NAMES) == {"failures": 3, "unknown_outputs": 17}


def test_unequal_values_not_swapped():
    text = "failures = 0\nunknown_outputs = 2\n"
    assert logic.parse(text, RESET_NAMES) == {"failures": 0, "unknown_outputs": 2}


def test_figures_come_from_their_own_testbench():
    assert logic.figures({"reset": RESET, "model": MODEL}) == {
        "failures": 5, "unknown_outputs": 17, "sar_failures": 3}
    swapped = {"reset": RESET.replace("failures = 3", "failures = 5"), "model": MODEL.replace("= 5", "= 3")}
    assert logic.figures(swapped) == {"failures": 3, "unknown_outputs": 17, "sar_failures": 5}


@pytest.mark.parametrize("drop", ["failures = 3\n", "unknown_outputs = 17\n"])
def test_missing_line(drop):
    with pytest.raises(logic.BenchError):
        logic.parse(RESET.replace(drop, ""), RESET_NAMES)


def test_model_testbench_without_failures_line():
    with pytest.raises(logic.BenchError):
        logic.figures({"reset": RESET, "model": MODEL.replace("failures = 5\n", "")})


@pytest.mark.parametrize(
    "garbled",
    ["failures = three\n", "failures = -1\n", "failures = 3 x\n", "failures =\n"],
)
def test_garbled_line(garbled):
    with pytest.raises(logic.BenchError):
        logic.parse(RESET.replace("failures = 3\n", garbled), RESET_NAMES)


def test_repeated_line():
    with pytest.raises(logic.BenchError):
        logic.parse(RESET + "failures = 0\n", RESET_NAMES)
    with pytest.raises(logic.BenchError):
        logic.figures({"reset": RESET, "model": MODEL + "failures = 0\n"})


# icarus runs

def test_design_passes_both_testbenches(tmp_path):
    values = logic.figures(logic.run(tmp_path))
    assert values == {"failures": 0, "unknown_outputs": 0, "sar_failures": 0}


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate("absent", ["tb/absent_tb.sv", "rtl/imasar_sar.sv"], tmp_path)
