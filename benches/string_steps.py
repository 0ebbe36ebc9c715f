#!/usr/bin/env python3
"""Wiring and contact resistance of every tap-to-tap step of the drawn imasar_string."""

import os
import re
import sys

import klayout.db as db

TAPS = 33
LSB_PER_SEGMENT = 32

# typical sheet and contact values from the extract section of the kit's Magic technology file (sky130A.tech)
MET1_OHM_SQUARE = 0.125
MET2_OHM_SQUARE = 0.125
MCON_OHM = 9.3
VIA_OHM = 4.5

# sky130_fd_pr__res_high_po at tt, as the kit's combined models give it (continuous/parameters_res_nom.spice
# and continuous/models_resistors.spice); the licon slots are inside its head term, so they are not counted here
BODY_OHM_SQUARE = 325.0
HEAD_OHM_UM = 345.8312

MARKER = (66, 13)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)


class LayoutError(Exception):
    pass


def merged(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        raise LayoutError(f"no shapes on layer {layer[0]}/{layer[1]}")
    return db.Region(top.begin_shapes_rec(index)).merged()


def tap_points(layout, top):
    index = layout.find_layer(*MET2_LABEL)
    if index is None:
        raise LayoutError("no tap labels")
    points = {}
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            match = re.fullmatch(r"t(\d+)", text.string)
            if match:
                if int(match.group(1)) in points:
                    raise LayoutError(f"tap label {text.string} appears twice")
                points[int(match.group(1))] = text.trans.disp
        shapes.next()
    return points


def containing(region, point, what):
    found = [polygon for polygon in region.each() if polygon.inside(db.Point(point.x, point.y))]
    if len(found) != 1:
        raise LayoutError(f"{what}: {len(found)} shapes where one was expected")
    return found[0]


def squares(polygon, x1, x2):
    left, right = min(x1, x2), max(x1, x2)
    if right == left:
        return 0.0
    box = polygon.bbox()
    piece = db.Region(polygon) & db.Region(db.Box(left, box.bottom, right, box.top))
    area = piece.area()
    if area == 0:
        raise LayoutError("a wire is broken between the tap and its contacts")
    return (right - left) ** 2 / area


def centre_x(region):
    boxes = [polygon.bbox() for polygon in region.each()]
    return sum(box.center().x for box in boxes) / len(boxes)


def end_resistance(shapes, tap, toward, name):
    """Ohms from a tap point to the heads of the segment on the side of toward, and that segment's markers."""
    link = containing(shapes["met2"], tap, f"link at {name}")
    side = 1 if toward.x > tap.x else -1
    vias = db.Region([polygon for polygon in (shapes["via"] & db.Region(link)).each()
                      if (polygon.bbox().center().x - tap.x) * side > 0])
    if vias.is_empty():
        raise LayoutError(f"link at {name} has no vias toward its segment")
    via_x = centre_x(vias)

    bars = [polygon for polygon in shapes["met1"].each() if (db.Region(polygon) & vias).area() == vias.area()]
    if len(bars) != 1:
        raise LayoutError(f"vias at {name} land on {len(bars)} bars")
    bar = bars[0]
    mcons = shapes["mcon"] & db.Region(bar)
    if mcons.is_empty():
        raise LayoutError(f"bar at {name} has no contacts to the heads")

    ohms = (MET2_OHM_SQUARE * squares(link, tap.x, via_x)
            + VIA_OHM / vias.count()
            + MET1_OHM_SQUARE * squares(bar, via_x, centre_x(mcons))
            + MCON_OHM / mcons.count())
    span = bar.bbox()
    markers = db.Region([polygon for polygon in shapes["marker"].each()
                         if polygon.bbox().right > span.left and polygon.bbox().left < span.right])
    return ohms, markers


def steps(path, taps=TAPS):
    """Wiring ohms of every step, and the drawn (w, l) in um of each segment's units."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}")
    if len(layout.top_cells()) != 1:
        raise LayoutError(f"{path}: {len(layout.top_cells())} top cells")
    top = layout.top_cells()[0]
    shapes = {name: merged(layout, top, layer) for name, layer in
              (("marker", MARKER), ("met1", MET1), ("met2", MET2))}
    for name, layer in (("mcon", MCON), ("via", VIA)):
        if layout.find_layer(*layer) is None:
            raise LayoutError(f"no shapes on layer {layer[0]}/{layer[1]}")
        shapes[name] = db.Region(top.begin_shapes_rec(layout.find_layer(*layer)))
    points = tap_points(layout, top)
    if sorted(points) != list(range(taps)):
        raise LayoutError(f"tap labels {sorted(points)} are not t0 .. t{taps - 1}")

    wiring, units = [], []
    for k in range(taps - 1):
        first, first_markers = end_resistance(shapes, points[k], points[k + 1], f"t{k}")
        second, second_markers = end_resistance(shapes, points[k + 1], points[k], f"t{k + 1}")
        if first_markers.is_empty() or (first_markers ^ second_markers).area() != 0:
            raise LayoutError(f"step t{k} to t{k + 1} does not run through one segment")
        units.append(sorted((box.width() * layout.dbu, box.height() * layout.dbu)
                            for box in (polygon.bbox() for polygon in first_markers.each())))
        wiring.append(first + second)
    return wiring, units


def netlist_lengths(path, taps=TAPS):
    """Lengths in um of the res_high_po units between t(k) and t(k+1) of an extracted netlist."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LayoutError(f"netlist: {error}")
    lengths = [[] for _ in range(taps - 1)]
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 5 or "res_high_po" not in fields[4]:
            continue
        if fields[1] == fields[2]:
            continue
        found = re.search(r"\bl=([0-9.eE+-]+)", line)
        ends = sorted(int(node[1:]) for node in fields[1:3] if re.fullmatch(r"t\d+", node))
        if not found or len(ends) != 2 or ends[1] != ends[0] + 1 or ends[1] >= taps:
            raise LayoutError(f"netlist: unexpected resistor line: {line}")
        lengths[ends[0]].append(float(found.group(1)))
    if not all(lengths):
        raise LayoutError("netlist: a segment has no resistor")
    return lengths


def segment_ohms(units):
    conductance = 0.0
    for width, length in units:
        width_effective = width - 0.001
        conductance += 1 / (BODY_OHM_SQUARE * (length + 0.247) / width_effective + HEAD_OHM_UM / (width_effective + 0.1558))
    return 1 / conductance


def spread_lsb(wiring, units):
    segments = [segment_ohms(segment) for segment in units]
    lsb = sum(segments) / len(segments) / LSB_PER_SEGMENT
    return (max(wiring) - min(wiring)) / lsb


def main(argv, taps=TAPS):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: string_steps.py CELL.gds [NETLIST]")
    netlist = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_NETLIST", "")
    try:
        wiring, units = steps(argv[1], taps)
        lengths = netlist_lengths(netlist, taps)
        for k, (drawn, extracted) in enumerate(zip(units, lengths)):
            drawn_lengths = [length for _, length in drawn]
            if len(drawn_lengths) != len(extracted) or any(
                    abs(a - b) > 0.001 for a, b in zip(drawn_lengths, sorted(extracted))):
                raise LayoutError(f"segment {k}: drawn lengths {drawn_lengths} against {extracted} in the netlist")
    except LayoutError as error:
        raise SystemExit(f"string_steps: {error}")
    segments = [segment_ohms(segment) for segment in units]
    print(f"step_wiring_min_ohm = {min(wiring):.4f}")
    print(f"step_wiring_max_ohm = {max(wiring):.4f}")
    print(f"segment_ohm = {sum(segments) / len(segments):.2f}")
    print(f"step_wiring_spread = {spread_lsb(wiring, units):.5f}")


if __name__ == "__main__":
    main(sys.argv)
