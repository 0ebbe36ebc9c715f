import importlib.util
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "string_steps.py"

spec = importlib.util.spec_from_file_location("string_steps", SCRIPT)
string_steps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(string_steps)

# one end: 1.2 sq of met2, two vias, 0.8 sq of met1 and two mcons
END_OHM = 0.125 * 1.2 + 4.5 / 2 + 0.125 * 0.8 + 9.3 / 2
# a 1 um x 1 um unit at tt: 325 * 1.247 / 0.999 + 345.8312 / 1.1548
SEGMENT_OHM = 705.154


def draw(path, label_shift=None, one_via=None, bare_bar=None):
    """Three one-unit segments in the string's pattern, links alternately below and above.

    label_shift moves a tap label along the string, one_via keeps only one via on the
    segment side of that tap's link, and bare_bar drops the contacts of that segment's top bar.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("string_small")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    for k in range(3):
        x = 4.0 * k
        box(string_steps.MARKER, x, 0, x + 1, 1)
        for bottom in (-1.0, 1.0):
            box(string_steps.MET1, x - 0.5, bottom, x + 1.5, bottom + 1)
            if bare_bar == k and bottom > 0:
                continue
            for y in (0.2, 0.6):
                box(string_steps.MCON, x + 0.4, bottom + y, x + 0.6, bottom + y + 0.2)

    for k in range(4):
        centre = 4.0 * k - 1.5
        bottom = -1.0 if k % 2 == 0 else 1.0
        box(string_steps.MET2, centre - 1.5, bottom, centre + 1.5, bottom + 1)
        for side in (-1, 1):
            toward_segment = (side > 0 and k < 3) or (side < 0 and k > 0)
            rows = (0.2,) if one_via == k and toward_segment else (0.2, 0.6)
            for y in rows:
                x = centre + side * 1.2
                box(string_steps.VIA, x - 0.1, bottom + y, x + 0.1, bottom + y + 0.2)
        shift = (label_shift or {}).get(k, 0.0)
        top.shapes(layout.layer(*string_steps.MET2_LABEL)).insert(
            db.DText(f"t{k}", db.DTrans(centre + shift, bottom + 0.5)))

    # feed pads beyond both end taps
    box(string_steps.MET1, -4.5, -1, -2.5, 0)
    box(string_steps.MET1, 11.5, 1, 13.5, 2)
    layout.write(str(path))
    return path


def run(path, netlist=CASES / "string_small.spice"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), str(netlist)],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_NETLIST=""))


def test_equal_steps_have_known_wiring(tmp_path):
    wiring, units = string_steps.steps(draw(tmp_path / "equal.gds"), taps=4)
    assert wiring == pytest.approx([2 * END_OHM] * 3, abs=1e-9)
    assert units == [[(1.0, 1.0)]] * 3
    assert string_steps.segment_ohms(units[0]) == pytest.approx(SEGMENT_OHM, rel=1e-5)
    assert string_steps.spread_lsb(wiring, units) == pytest.approx(0, abs=1e-12)


def test_tap_off_centre_at_the_low_end(tmp_path):
    wiring, units = string_steps.steps(draw(tmp_path / "shifted.gds", label_shift={0: -0.6}), taps=4)
    assert wiring[0] == pytest.approx(2 * END_OHM + 0.125 * 0.6, abs=1e-9)
    assert string_steps.spread_lsb(wiring, units) == pytest.approx(0.075 * 32 / SEGMENT_OHM, rel=1e-5)


@pytest.mark.parametrize("tap, step", [(0, 0), (3, 2)])
def test_end_link_with_one_via_fails_the_row_at_either_end(tmp_path, tap, step):
    wiring, units = string_steps.steps(draw(tmp_path / "one_via.gds", one_via=tap), taps=4)
    assert max(range(3), key=lambda k: wiring[k]) == step
    spread = string_steps.spread_lsb(wiring, units)
    assert spread == pytest.approx(2.25 * 32 / SEGMENT_OHM, rel=1e-5)
    assert spread > 0.02


def test_printed_figure(tmp_path, capsys):
    string_steps.main(["string_steps.py", str(draw(tmp_path / "one_via.gds", one_via=3)),
                       str(CASES / "string_small.spice")], taps=4)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_wiring_spread"]) == pytest.approx(2.25 * 32 / SEGMENT_OHM, abs=1e-5)
    assert float(printed["step_wiring_max_ohm"]) == pytest.approx(2 * END_OHM + 2.25, abs=1e-4)


def test_netlist_that_differs_from_the_drawing_fails(tmp_path):
    with pytest.raises(SystemExit, match="segment 1"):
        string_steps.main(["string_steps.py", str(draw(tmp_path / "equal.gds")),
                           str(CASES / "string_wrong_length.spice")], taps=4)


def test_bar_without_contacts_fails(tmp_path):
    with pytest.raises(string_steps.LayoutError, match="no contacts"):
        string_steps.steps(draw(tmp_path / "bare.gds", bare_bar=1), taps=4)


def test_missing_tap_label_fails(tmp_path):
    path = draw(tmp_path / "equal.gds")
    with pytest.raises(string_steps.LayoutError, match="tap labels"):
        string_steps.steps(path, taps=5)


def test_netlist_lengths_are_read_and_checked():
    assert string_steps.netlist_lengths(CASES / "string_small.spice", taps=4) == [[1.0], [1.0], [1.0]]
    assert string_steps.netlist_lengths(CASES / "string_wrong_length.spice", taps=4)[1] == [2.0]
    with pytest.raises(string_steps.LayoutError):
        string_steps.netlist_lengths(CASES / "string_small.spice", taps=33)


@pytest.mark.parametrize("content", [None, b"", b"not a layout at all\n" * 20])
def test_missing_or_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "string.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(string_steps.LayoutError):
        string_steps.steps(path, taps=4)
    result = run(path)
    assert result.returncode != 0
    assert "step_wiring_spread" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    result = run(draw(tmp_path / "equal.gds"), netlist=tmp_path / "none.spice")
    assert result.returncode != 0
    assert "step_wiring_spread" not in result.stdout
