"""Print vin, code and ideal code of each convert run under a signoff sim folder."""

import glob
import os
import re
import sys

LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def main(folder):
    runs = sorted(glob.glob(os.path.join(folder, "convert", "*_vin_*")))
    if not runs:
        print(f"convert_table: no convert runs under {folder}", file=sys.stderr)
        return 1
    status = 0
    print(f"{'corner':<10} {'vin (V)':>10} {'code':>6} {'ideal':>6} {'error':>6}")
    for run in runs:
        name = os.path.basename(run)
        corner = re.split(r"_(?:fraction|range|vin|wake)_", name)[0]
        vin = re.search(r"_vin_([-+0-9.eE]+?)(?:_[a-z]|$)", name).group(1)
        post = os.path.join(run, "post.log")
        values = figures(post) if os.path.isfile(post) else {}
        if "code" not in values or "ideal_code" not in values:
            print(f"{corner:<10} {float(vin):>10.7f}   no result, see {run}")
            status = 1
            continue
        print(f"{corner:<10} {float(vin):>10.7f} {values['code']:>6.0f} {values['ideal_code']:>6.0f} "
              f"{values['code'] - values['ideal_code']:>+6.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/imasar.sim.convert/spec"))
