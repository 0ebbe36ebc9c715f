import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest
from printed import figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "runs" / "terminal_voltages.py"
SWITCHES = ROOT / "spice" / "imasar_switches.spice"

VDD = 1.8
VIN = 1.5
VCOM = 0.9
STOP = 12.2e-6


def sampling_table(middle_dip_at=None):
    """Both switches held on, with each gate at its input plus vdd.

    middle_dip_at pulls the input driver's middle node to vss for 1 ns while its gate is still
    boosted, as when the stack turns on before the gate has let go."""
    time = np.arange(round(STOP / 1e-9) + 1) * 1e-9
    steady = {
        "v(vdd)": VDD, "v(vin)": VIN, "v(vcom)": VCOM, "v(pm)": VIN, "v(vx)": VCOM, "v(vxr)": VCOM,
        "v(smp)": VDD, "v(smp_b)": 0.0, "v(boost)": VDD, "v(boost_b)": 0.0,
        "v(xsw.gin)": VIN + VDD, "v(xsw.bin)": VIN, "v(xsw.xbin.top)": VIN + VDD,
        "v(xsw.xbin.lift)": VIN, "v(xsw.xbin.middle)": VDD, "v(xsw.xbin.late_b)": 0.0,
        "v(xsw.xbin.late)": VDD,
        "v(xsw.grst)": VCOM + VDD, "v(xsw.brst)": VCOM, "v(xsw.xbrst.top)": VCOM + VDD,
        "v(xsw.xbrst.lift)": VCOM, "v(xsw.xbrst.middle)": VDD, "v(xsw.xbrst.late_b)": 0.0,
        "v(xsw.xbrst.late)": VDD,
    }
    table = {"time": time}
    table.update({name: np.full_like(time, value) for name, value in steady.items()})
    if middle_dip_at is not None:
        dip = (time >= middle_dip_at) & (time < middle_dip_at + 1e-9)
        table["v(xsw.xbin.middle)"][dip] = 0.0
    return table


def run(tmp_path, table, netlist_text=None):
    if netlist_text is None:
        shutil.copy(SWITCHES, tmp_path / "cells.spice")
    else:
        (tmp_path / "cells.spice").write_text(netlist_text)
    names = list(table)
    np.savetxt(tmp_path / "stress.txt", np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.9g")
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def test_steady_sampling_stays_within_limit(tmp_path):
    result = run(tmp_path, sampling_table())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["largest_pair_over_limit"] == 0
    assert values["largest_pair_v"] == pytest.approx(VDD, abs=1e-6)
    assert values["well_to_substrate_v"] == pytest.approx(VIN + VDD, abs=1e-6)
    assert values["gate_droop_bin_mv"] == pytest.approx(0, abs=1e-6)


def test_discharge_transistor_over_limit_fails(tmp_path):
    # the capacitors and the three switches see no more than vdd here, so only a run that reads
    # the drivers' transistors finds xnoff carrying vin + vdd
    result = run(tmp_path, sampling_table(middle_dip_at=1.5e-6))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["largest_pair_v"] == pytest.approx(VIN + VDD, abs=1e-6)
    assert values["largest_pair_over_limit"] >= 1
    assert "xbin.xnoff: 3.300 V between xsw.gin and xsw.xbin.middle" in result.stderr


def test_driver_without_transistors_fails(tmp_path):
    text = SWITCHES.read_text()
    kept = [line for line in text.splitlines() if "sky130_fd_pr__nfet" not in line and "sky130_fd_pr__pfet" not in line]
    result = run(tmp_path, sampling_table(), "\n".join(kept) + "\n")
    assert result.returncode == 1
    assert "no transistor read" in result.stderr


def test_unread_device_fails(tmp_path):
    text = SWITCHES.read_text().replace(".ends imasar_bootstrap", "rleak gate vss 1g\n.ends imasar_bootstrap", 1)
    result = run(tmp_path, sampling_table(), text)
    assert result.returncode == 1
    assert "unread line" in result.stderr
