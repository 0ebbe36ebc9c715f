import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import gen_string  # noqa: E402


def test_committed_string_matches_its_generator():
    with open(os.path.join(ROOT, "spice", "imasar_string.spice")) as handle:
        assert handle.read() == gen_string.netlist()


def test_every_segment_has_four_separate_units():
    lines = [line for line in gen_string.netlist().splitlines() if line.startswith("xr")]
    assert len(lines) == 128
    assert len({line.split()[0] for line in lines}) == 128
    assert all(" m=" not in line for line in lines)
