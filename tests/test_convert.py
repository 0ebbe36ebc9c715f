import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import convert  # noqa: E402

VDD = 1.8
PERIOD = 250e-9
CLOCK_DELAY = 125e-9
RELEASE = 250e-9
SAR_DELAY = 10e-9
DONE_TIME = 4.136e-6
STOP = 4.22e-6


def square(time, delay):
    phase = np.mod(time - delay, PERIOD)
    return np.where((time >= delay) & (phase < PERIOD / 2), VDD, 0.0)


def stepped(time, moments, values):
    """A logic waveform that takes values[k] from moments[k] on, and 0 before the first."""
    index = np.searchsorted(moments, time, side="right") - 1
    return np.where(index >= 0, np.asarray(values)[np.clip(index, 0, None)], 0.0)


def synthetic(code, vin=0.7492676, vdd_current=100e-6, vref_current=65e-6,
              early_current=1e-3, margin=0.7e-3, done=True, lost_edge=None, selected_range=0):
    time = np.linspace(0, STOP, 42201)
    table = {"time": time, "v(clk)": square(time, CLOCK_DELAY)}
    table["v(range)"] = np.full_like(time, VDD * selected_range)
    table["v(pd)"] = np.zeros_like(time)
    table["v(xdut.lclk)"] = table["v(clk)"]
    table["v(clk_sar)"] = square(time, CLOCK_DELAY + SAR_DELAY)
    table["v(rst_n)"] = np.where(time >= RELEASE, VDD, 0.0)
    table["v(start)"] = np.full_like(time, VDD)
    table["v(done)"] = np.where(done & (time >= DONE_TIME) & (time < DONE_TIME + PERIOD), VDD, 0.0)
    for bit in range(9, -1, -1):
        level = VDD if (code >> bit) & 1 else 0.0
        table[f"v(data{bit})"] = np.where(time >= DONE_TIME, level, 0.0)

    # code counts the clk_sar edges after reset, so a lost edge shows in every later state
    edges = CLOCK_DELAY + SAR_DELAY + 0.5e-9 + PERIOD * np.arange(1, 17)
    counts = np.arange(1, 17)
    if lost_edge:
        counts = np.where(counts >= lost_edge, counts - 1, counts)
    for bit in range(9, -1, -1):
        table[f"v(code{bit})"] = stepped(time, edges, VDD * ((counts >> bit) & 1))
    table["v(sample)"] = np.where(time < edges[4], VDD, 0.0)
    decisions = CLOCK_DELAY + 2e-9 + PERIOD * np.arange(17)
    table["v(comp)"] = stepped(time, decisions, VDD * (np.arange(17) % 3 == 0))

    table["v(xdut.vxr)"] = np.full_like(time, 0.9)
    # vx holds vxr - margin around the bit-0 strobe, swings elsewhere
    strobe = 3.874e-6
    table["v(xdut.vx)"] = np.where(np.abs(time - strobe) < 50e-9, 0.9 - margin, 0.9 + 0.3 * np.sin(time * 2e6))
    table["v(vin_src)"] = np.full_like(time, vin)
    table["v(vrefh_src)"] = np.full_like(time, 1.5)
    early = time < DONE_TIME - 4e-6
    table["i(vvdd)"] = np.where(early, -early_current, -vdd_current)
    table["i(vvrefh)"] = np.full_like(time, -vref_current)
    return table


def write(path, table, names=None):
    names = names or list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_exact_code():
    figures = convert.analyse(synthetic(511))
    assert figures["code"] == 511
    assert figures["ideal_code"] == 511
    assert figures["code_error_lsb"] == 0


def test_error_sign_and_size():
    assert convert.analyse(synthetic(513))["code_error_lsb"] == 2
    assert convert.analyse(synthetic(510))["code_error_lsb"] == -1


def test_ideal_code_is_floor():
    lsb = 1.5 / 1024
    assert convert.analyse(synthetic(51, vin=51.99 * lsb))["ideal_code"] == 51
    assert convert.analyse(synthetic(972, vin=972.5 * lsb))["ideal_code"] == 972


def test_supply_window_is_the_last_conversion():
    figures = convert.analyse(synthetic(511, vdd_current=100e-6, vref_current=65e-6, early_current=1e-3))
    assert figures["core_supply_current_ua"] == pytest.approx(165, abs=0.5)
    assert "supply_current_ua" not in figures


def test_bit0_margin_sign():
    assert convert.analyse(synthetic(511, margin=0.7e-3))["bit0_margin_mv"] == pytest.approx(0.7, abs=1e-3)
    assert convert.analyse(synthetic(511, margin=-0.4e-3))["bit0_margin_mv"] == pytest.approx(-0.4, abs=1e-3)


def test_vx_range():
    table = synthetic(511)
    table["v(xdut.vx)"] = np.where(table["time"] < 10e-9, 1.4, table["v(xdut.vx)"])
    figures = convert.analyse(table)
    assert figures["vx_min_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["vx_max_v"] == pytest.approx(1.2, abs=1e-3)


def test_no_done_fails():
    with pytest.raises(convert.DataError, match="done"):
        convert.analyse(synthetic(511, done=False))


def test_undecided_bit_fails():
    table = synthetic(511)
    table["v(data3)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(convert.DataError, match="logic level"):
        convert.analyse(table)


def test_round_trip_through_file(tmp_path):
    path = tmp_path / "convert.dat"
    write(path, synthetic(767, vin=1.1242676))
    figures = convert.analyse(convert.read_table(str(path)))
    assert figures["code"] == 767
    assert figures["code_error_lsb"] == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(convert.DataError, match="no such file"):
        convert.read_table(str(tmp_path / "convert.dat"))


def test_missing_column_fails(tmp_path):
    table = synthetic(511)
    path = tmp_path / "convert.dat"
    write(path, table, [name for name in table if name != "i(vvrefh)"])
    with pytest.raises(convert.DataError, match="columns missing"):
        convert.read_table(str(path))


def test_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(ROOT, "tests", "cases", "convert_garbled.dat"), tmp_path / "convert.dat")
    with pytest.raises(convert.DataError):
        convert.read_table(str(tmp_path / "convert.dat"))


def test_script_exits_non_zero_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "convert.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_error_lsb" not in result.stdout


def test_done_after_sixteen_edges():
    figures = convert.analyse(synthetic(511))
    assert figures["done_clock_edges"] == 16
    assert figures["comp_decisions"] == 17


def test_states_follow_each_edge():
    states, decisions = convert.edges(synthetic(511))
    assert [state[0] for state in states] == list(range(1, 17))
    assert [state[1] for state in states] == [1, 1, 1, 1, 0, *[0] * 11]
    assert decisions[:7] == [1, 0, 0, 1, 0, 0, 1]


def test_lost_edge_differs_from_that_edge_on(capsys):
    assert convert.compare(synthetic(511), synthetic(511)) == 0
    assert convert.compare(synthetic(511), synthetic(511, lost_edge=6)) == 11
    assert convert.compare(synthetic(511, lost_edge=6), synthetic(511)) == 11
    assert "differs" in capsys.readouterr().out


def test_second_comp_move_in_one_cycle_fails():
    table = synthetic(511)
    glitch = (table["time"] > 1.2e-6) & (table["time"] < 1.201e-6)
    table["v(comp)"] = np.where(glitch, VDD - table["v(comp)"], table["v(comp)"])
    with pytest.raises(convert.DataError, match=r"comp changed 3 times"):
        convert.analyse(table)


def test_ramps_keep_crossings_and_slope():
    time = np.linspace(0, 1e-6, 100001)
    signal = np.clip((time - 100e-9) / 1e-9, 0, 1) * VDD - np.clip((time - 600e-9) / 0.5e-9, 0, 1) * VDD
    points = convert.ramps(time, signal, VDD)
    assert [value for _, value in points] == [0, 0, VDD, VDD, 0, 0]
    assert points[1][0] == pytest.approx(100e-9, abs=20e-12)
    assert points[2][0] == pytest.approx(101e-9, abs=20e-12)
    assert points[3][0] == pytest.approx(600e-9, abs=20e-12)
    assert points[4][0] == pytest.approx(600.5e-9, abs=20e-12)
    assert points[-1][0] == pytest.approx(1e-6)


def test_ramps_of_overlapping_edges_fail():
    time = np.array([0, 1e-9, 1.01e-9, 1.02e-9, 2e-9])
    with pytest.raises(convert.DataError, match="overlap"):
        convert.ramps(time, np.array([0, 0, VDD, 0, 0]), VDD)


def test_logic_deck_drives_every_input():
    deck = convert.logic_deck(synthetic(511), 4.135e-6, "header.spice", "cells.spice")
    for node in ("clk_sar", "rst_n", "start", "comp"):
        assert f"\nv{node} {node} 0 pwl(" in deck
    assert "vdd_logic 0 imasar_sar" in deck
    assert "tran 2n 4.135000e-06" in deck


def test_compare_without_files_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "convert.py"), "compare",
                             str(tmp_path / "a"), str(tmp_path / "b")], capture_output=True, text=True)
    assert result.returncode != 0


def test_logic_run_without_netlist_fails(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\n.param vdd=1.8\n.include cells.spice\nvvdd vdd 0 1.8\n")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(convert, "SAR_NETLIST", str(tmp_path / "imasar_sar.spice"))
    with pytest.raises(convert.DataError, match="make sar"):
        convert.logic_current(synthetic(511), str(tmp_path), 0.135e-6, 4.135e-6, 4.145e-6)
    assert (tmp_path / "logic_header.spice").read_text() == ".temp 27\n.param vdd=1.8\n"


def test_logic_run_without_models_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(convert.DataError, match="no models"):
        convert.logic_current(synthetic(511), str(tmp_path), 0.135e-6, 4.135e-6, 4.145e-6)


def test_logic_netlist_takes_only_used_kit_cells(tmp_path, monkeypatch):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt cell_a A Y\nm1 Y A 0 0 n\n.ends\n.subckt cell_b A Y\n.ends\n")
    sar = tmp_path / "imasar_sar.spice"
    sar.write_text(".subckt imasar_sar a y\nx1 a y cell_a\n.ends imasar_sar\n")
    monkeypatch.setattr(convert, "KIT_CELLS", str(kit))
    monkeypatch.setattr(convert, "SAR_NETLIST", str(sar))
    text = open(convert.logic_netlist(str(tmp_path))).read()
    assert "cell_a" in text and "cell_b" not in text
    sar.write_text(".subckt imasar_sar a y\nx1 a y cell_c\n.ends imasar_sar\n")
    with pytest.raises(convert.DataError, match="cell_c"):
        convert.logic_netlist(str(tmp_path))


def test_range_1_takes_vdd_as_full_scale():
    lsb = VDD / 1024
    figures = convert.analyse(synthetic(511, vin=511.5 * lsb, selected_range=1))
    assert figures["range"] == 1
    assert figures["ideal_code"] == 511
    assert figures["code_error_lsb"] == 0
    # the same input in range 0 is code 613
    assert convert.analyse(synthetic(511, vin=511.5 * lsb))["ideal_code"] == 613


def test_range_that_moves_fails():
    table = synthetic(511, selected_range=1)
    table["v(range)"] = np.where(table["time"] > 2e-6, 0.0, table["v(range)"])
    with pytest.raises(convert.DataError, match="range"):
        convert.analyse(table)


@pytest.mark.parametrize("low,high,headroom", [(0.1, 1.75, 0.05), (0.04, 1.7, 0.04)])
def test_vx_headroom_is_the_nearer_rail(low, high, headroom):
    table = synthetic(511)
    time = table["time"]
    table["v(xdut.vx)"] = np.where((time > 1e-6) & (time < 1.1e-6), low, table["v(xdut.vx)"])
    table["v(xdut.vx)"] = np.where((time > 2e-6) & (time < 2.1e-6), high, table["v(xdut.vx)"])
    assert convert.analyse(table)["vx_headroom_v"] == pytest.approx(headroom, abs=1e-6)
