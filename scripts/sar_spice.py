#!/usr/bin/env python3
"""Write the synthesised SAR logic as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TOP = "imasar_sar"
SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
CELL_PREFIX = "sky130_fd_sc_hd__"

# hilomap places a tie cell with only the output it uses, so the netlist does not name the other
TIE_OUTPUTS = {"sky130_fd_sc_hd__conb_1": ("HI", "LO")}


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    """Port order of every kit cell, from its .subckt line and continuations."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the kit netlist {path}: {error}") from error

    ports = {}
    current = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            ports[current] = words[2:]
        elif current and words and words[0] == "+":
            ports[current].extend(words[1:])
        else:
            current = None
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def read_design(path):
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from error
    try:
        module = design["modules"][TOP]
        module["ports"], module["cells"]
    except (KeyError, TypeError) as error:
        raise NetlistError(f"{path} holds no module {TOP} with ports and cells") from error
    return module


def spice_name(name):
    name = name.lstrip("\\$")
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def port_nodes(module):
    """Subcircuit port names, buses split MSB first (code9 ... code0)."""
    names = {}
    order = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        if len(bits) == 1:
            labels = [(bits[0], spice_name(port))]
        else:
            labels = [(bit, f"{spice_name(port)}{index}") for index, bit in enumerate(bits)]
            labels.reverse()
        for bit, label in labels:
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {label} share one net")
            names[bit] = label
            order.append(label)
    return names, order


def internal_nodes(module, names):
    """Readable names for internal nets: named RTL signals first, then n<bit>."""
    taken = set(names.values()) | {"vdd", "vss"}
    for net, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name", 1):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = spice_name(net) + (str(index) if len(bits) > 1 else "")
            # n<number> stays free for the unnamed nets
            if label in taken or re.fullmatch(r"n\d+", label):
                continue
            names[bit] = label
            taken.add(label)
    return names


def cell_lines(module, kit_ports, names):
    lines = []
    used = set()
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {cell_name} has type {kind}, which the kit netlist does not hold")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        extra = set(connections) - set(kit_ports[kind]) - set(SUPPLY_PINS)
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} that the kit cell lacks")

        # instances are named after their first output net
        outputs = [pin for pin in kit_ports[kind] if directions.get(pin) == "output" and connections.get(pin)]
        if outputs:
            base = "x" + node_of(connections[outputs[0]], cell_name, outputs[0], names)
        else:
            base = "x" + spice_name(kind.removeprefix(CELL_PREFIX))
        instance = base
        suffix = 1
        while instance in used:
            suffix += 1
            instance = f"{base}_{suffix}"
        used.add(instance)

        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif connections.get(pin):
                nodes.append(node_of(connections[pin], cell_name, pin, names))
            elif directions.get(pin) == "output" or pin in TIE_OUTPUTS.get(kind, ()):
                nodes.append(f"{instance[1:]}_{pin.lower()}_open")
            else:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is not connected")
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    return sorted(lines, key=natural_key)


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def node_of(bits, cell_name, pin, names):
    if len(bits) != 1:
        raise NetlistError(f"pin {pin} of cell {cell_name} has {len(bits)} bits")
    bit = bits[0]
    if isinstance(bit, str):
        raise NetlistError(f"pin {pin} of cell {cell_name} is tied to constant {bit!r}; map constants to tie cells")
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


def write_netlist(json_path, output_path, kit_path=KIT_SPICE):
    kit_ports = read_kit_ports(kit_path)
    module = read_design(json_path)
    names, order = port_nodes(module)
    internal_nodes(module, names)
    body = cell_lines(module, kit_ports, names)

    text = [
        f"* generated by scripts/sar_spice.py from {Path(json_path).name}; do not edit",
        f".subckt {TOP} {' '.join(order)} vdd vss",
        *body,
        f".ends {TOP}",
        "",
    ]
    output_path = Path(output_path)
    output_path.parent.mkdir(parents=True, exist_ok=True)
    output_path.write_text("\n".join(text))
    return len(body)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", nargs="?", default="build/synth/imasar_sar.json")
    parser.add_argument("output", nargs="?", default="build/spice/imasar_sar.spice")
    parser.add_argument("--kit", default=str(KIT_SPICE))
    args = parser.parse_args(argv)
    try:
        count = write_netlist(args.json, args.output, args.kit)
    except NetlistError as error:
        print(f"sar_spice: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, AttributeError) as error:
        print(f"sar_spice: {args.json} is not a Yosys netlist as expected: {error!r}", file=sys.stderr)
        return 1
    print(f"sar_spice: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
