import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from linearity import LinearityError, code_density, read_codes, spectrum  # noqa: E402

SIZE = (8, 5)
DPI = 100


def save(figure, output):
    # unsmoothed lines keep the dense DNL trace to a few colours, which keeps the file small
    figure.tight_layout()
    figure.savefig(output, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def plot_linearity(result, output):
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    dnl_axes.plot(range(len(result["dnl"])), result["dnl"], linewidth=0.7, antialiased=False)
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_title(
        f"missing codes {result['missing_codes']}, DNL {result['dnl_lsb']:+.3f} LSB, "
        f"INL {result['inl_lsb']:+.3f} LSB, {result['hits_mean']:.1f} hits a code"
    )
    inl_axes.plot(result["transition_codes"], result["inl"], linewidth=0.7, antialiased=False)
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    inl_axes.set_xlim(0, len(result["dnl"]) - 1)
    for axes in (dnl_axes, inl_axes):
        axes.grid(True, linewidth=0.3)
    save(figure, output)


def plot_spectrum(result, output):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(result["frequency"], result["spectrum_dbfs"], linewidth=0.7, antialiased=False)
    axes.set_xlim(0, 0.5)
    axes.set_ylim(max(-160, float(result["spectrum_dbfs"].min()) - 5), 5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dBFS")
    axes.set_title(
        f"SNDR {result['sndr_db']:.2f} dB, ENOB {result['enob']:.2f}, "
        f"SFDR {result['sfdr_db']:.1f} dB, signal {result['signal_dbfs']:.2f} dBFS"
    )
    axes.grid(True, linewidth=0.3)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description="Draw DNL, INL and the sine's spectrum of one model run.")
    parser.add_argument("folder", help="model run folder holding codes_ramp.txt and codes_sine.txt")
    parser.add_argument("--cycles", type=int, required=True, help="cycles of the sine in its record")
    parser.add_argument("prefix", help="output prefix, written as PREFIX_linearity.png and PREFIX_spectrum.png")
    arguments = parser.parse_args()

    try:
        ramp = code_density(read_codes(os.path.join(arguments.folder, "codes_ramp.txt")))
        sine = spectrum(read_codes(os.path.join(arguments.folder, "codes_sine.txt")), arguments.cycles)
    except LinearityError as error:
        sys.exit(f"plot_model.py: {error}")

    plot_linearity(ramp, f"{arguments.prefix}_linearity.png")
    plot_spectrum(sine, f"{arguments.prefix}_spectrum.png")


if __name__ == "__main__":
    main()
