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


def test_segment_value_and_matching():
    # res_high_po at tt in the kit's combined models, and its mismatch terms (models_global.spice)
    width = gen_string.WIDTH_UM - 0.001
    body = 325.0 * (gen_string.LENGTH_UM + 0.247) / width
    head = 345.8312 / (width + 0.1558)
    unit_sigma = ((0.0206 / (gen_string.WIDTH_UM * gen_string.LENGTH_UM) ** 0.5 * body) ** 2
                  + (0.063 / gen_string.WIDTH_UM ** 0.5 * head) ** 2) ** 0.5
    segment = (body + head) / gen_string.PARALLEL
    assert abs(segment - 730) < 7
    assert unit_sigma / (body + head) / gen_string.PARALLEL ** 0.5 < 0.001


def test_schematic_size_is_the_drawn_one():
    with open(os.path.join(ROOT, "layout", "imasar_string.py")) as handle:
        drawing = handle.read()
    assert f"\nWIDTH = {gen_string.WIDTH_UM}\n" in drawing
    assert f"\nLENGTH = {gen_string.LENGTH_UM}\n" in drawing
    assert f"\nUNITS = {gen_string.PARALLEL}\n" in drawing
