"""Plot one conversion from a convert run folder: vx and vxr, pm, comp and the trial code."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from convert import read_table  # noqa: E402


def main(folder, output):
    column = read_table(os.path.join(folder, "convert.dat"))
    time = column["time"] * 1e6
    vdd = column["v(clk)"].max()
    code = sum((column[f"v(code{bit})"] > vdd / 2).astype(int) << bit for bit in range(10))

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5))
    axes[0].plot(time, column["v(xdut.vx)"], label="vx")
    axes[0].plot(time, column["v(xdut.vxr)"], label="vxr")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[1].plot(time, column["v(xdut.pm)"], label="pm")
    axes[1].plot(time, column["v(vin_src)"], "--", label="vin")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right")
    axes[2].plot(time, column["v(comp)"], label="comp")
    axes[2].plot(time, column["v(sample)"], label="sample")
    axes[2].plot(time, column["v(done)"], label="done")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right")
    axes[3].step(time, code, where="post")
    axes[3].set_ylabel("trial code")
    axes[3].set_xlabel("time (us)")
    figure.suptitle(os.path.basename(os.path.normpath(folder)))
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_convert.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
