"""Settling of the MSB plate at each decision, from the model's settling run alone."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from wrdata import DataError  # noqa: E402


def figures(residue_msb, vx_range, vrefh):
    """Worst residue of pm against its tap at a decision, in LSB at the input, and the bit that has it."""
    if len(residue_msb) != 10:
        raise model.BlockError(f"{len(residue_msb)} residues for 10 decisions")
    lsb = vrefh / model.CODES
    bit = max(range(10), key=lambda index: abs(residue_msb[index]))
    return {
        "settle_residue_lsb": abs(residue_msb[bit]) / lsb,
        "settle_residue_bit": bit,
        "settle_vx_min_v": vx_range[0],
        "settle_vx_max_v": vx_range[1],
    }


def main():
    try:
        run = model.corner()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"settling: {error} is not set", file=sys.stderr)
        return 2
    except model.BlockError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 2
    try:
        _, _, vx_range, residue_msb = model.settle(folder, header, netlist, run["vdd"])
        result = figures(residue_msb, vx_range, run["vrefh"])
    except (model.BlockError, DataError, OSError, subprocess.SubprocessError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
