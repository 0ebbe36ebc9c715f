#!/usr/bin/env python3
import sys

import klayout.db as db

# sites: core columns 0..10 and rows 0..5, dummy ring at -1 and 11 / -1 and 6
COLUMNS = 11
ROWS = 6
CAPM = 3.5
PLATE = CAPM + 0.28
PITCH_X = 5.8
PITCH_Y = 5.6
GAP_Y = PITCH_Y - PLATE

# units on vx in each row, and whether they sit at the west end; the rest are replicas.
# the zigzag puts the pm and pr centroids within 0.03 pitch of each other. pl sits one column
# east of the centre so that its row line runs on past both sides, as over every other vx unit
VX_UNITS = [4, 7, 5, 6, 7, 4]
VX_WEST = [True, False, True, False, True, False]
LSB_SITE = (6, 3)

LINE = 0.4
TRACK = (0.3, 0.7)
LSB_TRACK = (0.35, 0.65)
LINE_END = 0.3
SPLIT_GUARD = 0.5

TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
VIA4 = (71, 44)
MET5 = (72, 20)
MET5_LABEL = (72, 5)
CAPM_LAYER = (89, 44)

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def new_cell(name):
    return layout.cell(layout.add_cell(name))


def via1(cell, x, y):
    square(cell, VIA, x, y, 0.15)
    square(cell, MET1, x, y, 0.32)
    square(cell, MET2, x, y, 0.32)


# unit: capm on its met3 plate, with a tab below that carries via2 down to an m2 pad
unit = new_cell("imasar_cap_unit")
box(unit, MET3, 0, 0, PLATE, PLATE)
box(unit, CAPM_LAYER, 0.14, 0.14, 0.14 + CAPM, 0.14 + CAPM)
middle = PLATE / 2
box(unit, MET3, middle - 0.3, -0.3, middle + 0.3, 0)
box(unit, VIA2, middle - 0.1, -0.2, middle + 0.1, 0)
box(unit, MET2, middle - 0.185, -0.285, middle + 0.185, 0.085)

# top plate contacts: at the centre under the row line, or in a dummy's corner
centre_contact = new_cell("imasar_cap_contact")
square(centre_contact, VIA3, middle, middle, 0.2)
square(centre_contact, MET4, middle, middle, LINE)

corner_contact_up = new_cell("imasar_cap_dummy_up")
box(corner_contact_up, VIA3, 0.3, PLATE - 0.5, 0.5, PLATE - 0.3)
box(corner_contact_up, MET4, 0.2, PLATE - 0.6, 0.6, PLATE)

corner_contact_down = new_cell("imasar_cap_dummy_down")
box(corner_contact_down, VIA3, 0.3, 0.3, 0.5, 0.5)
box(corner_contact_down, MET4, 0.2, 0, 0.6, 0.6)

top = new_cell("imasar_cap_array")


def origin(column, row):
    return column * PITCH_X, row * PITCH_Y


def place(cell, column, row):
    x, y = origin(column, row)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def vx_columns(row):
    count = VX_UNITS[row]
    return list(range(count)) if VX_WEST[row] else list(range(COLUMNS - count, COLUMNS))


ring_left, ring_right = origin(-1, 0)[0], origin(COLUMNS, 0)[0] + PLATE
ring_bottom, ring_top = origin(0, -1)[1], origin(0, ROWS)[1] + PLATE

# dummy ring on one vss sheet of met3
for column in range(-1, COLUMNS + 1):
    for row in range(-1, ROWS + 1):
        if 0 <= column < COLUMNS and 0 <= row < ROWS:
            continue
        place(unit, column, row)
        place(corner_contact_down if row == ROWS else corner_contact_up, column, row)
for column in range(-1, COLUMNS):
    for row in (-1, ROWS):
        x, y = origin(column, row)
        box(top, MET3, x + PLATE, y, x + PITCH_X, y + PLATE)
for column in (-1, COLUMNS):
    for row in range(-1, ROWS):
        x, y = origin(column, row)
        box(top, MET3, x, y + PLATE, x + PLATE, y + PITCH_Y)

# vss guards on met4 over every row gap, tied to the sheet at both dummy columns.
# they stop the fringe field of each row line from reaching the plates of the next row
for gap in range(ROWS + 1):
    y = gap * PITCH_Y
    box(top, MET4, ring_left, y - GAP_Y, ring_right, y)
    for column in (-1, COLUMNS):
        x = origin(column, 0)[0] + middle
        for offset in (-1.0, 0.0, 1.0):
            square(top, VIA3, x + offset, y - GAP_Y / 2, 0.2)

# west and east bottom-plate risers under the dummy columns, all on met1.
# pm keeps to the inner side, because the vxr lines beyond the ring still reach a riser near the edge
west = origin(-1, 0)[0]
east = origin(COLUMNS, 0)[0]
riser = {
    ("west", "pr"): west + 1.6, ("west", "pm"): west + 2.8,
    ("east", "pl"): east + 0.8, ("east", "pr"): east + 3.0, ("east", "pm"): east + 1.9,
}
south_run = {"pr": -3.0, "pm": -4.4, "pl": -2.4}
rises = {key: [] for key in riser}

# core rows: one met4 line per segment over the unit centres, one m2 track per segment under the plates
trunk_x = {"west": {"vx": west - 2.2, "vxr": west - 4.3}, "east": {"vx": east + PLATE + 2.2, "vxr": east + PLATE + 4.3}}
line_ends = []
for row in range(ROWS):
    on_vx = vx_columns(row)
    segments = {"vx": on_vx, "vxr": [c for c in range(COLUMNS) if c not in on_vx]}
    y_row = row * PITCH_Y
    centre_y = y_row + middle
    for net, columns in segments.items():
        west_end = columns[0] == 0
        side = "west" if west_end else "east"
        for column in columns:
            place(unit, column, row)
            place(centre_contact, column, row)

        # row line, from the split gap out to the trunk beyond the ring
        inner = columns[-1] if west_end else columns[0]
        x_inner = origin(inner, row)[0] + (PLATE + LINE_END if west_end else -LINE_END)
        overhang = 0.3 if net == "vxr" else 0.0
        x_outer = trunk_x[side][net] + (-overhang if west_end else overhang)
        box(top, MET4, x_inner, centre_y - LINE / 2, x_outer, centre_y + LINE / 2)
        line_ends.append((side, net, centre_y))

        # bottom plates: stubs to the segment's track, which runs out to its riser
        bottom = "pm" if net == "vx" else "pr"
        x_riser = riser[(side, bottom)]
        stubs = []
        for column in columns:
            x = origin(column, row)[0] + middle
            if (column, row) == LSB_SITE:
                # pl leaves on met1 right under the pm track, which shields it from the row lines
                via1(top, x, y_row - 0.1)
                box(top, MET1, x - 0.16, y_row - 0.26, x + 0.16, y_row + LSB_TRACK[1])
                box(top, MET1, x - 0.16, y_row + LSB_TRACK[0], riser[("east", "pl")] + 0.2, y_row + LSB_TRACK[1])
                rises[("east", "pl")].append(y_row + (LSB_TRACK[0] + LSB_TRACK[1]) / 2)
                continue
            box(top, MET2, x - 0.185, y_row - 0.285, x + 0.185, y_row + TRACK[1])
            stubs.append(x)
        x_far = max(stubs) + 0.185 if west_end else min(stubs) - 0.185
        box(top, MET2, x_riser - 0.16 if west_end else x_far, y_row + TRACK[0], x_far if west_end else x_riser + 0.16, y_row + TRACK[1])
        via1(top, x_riser, y_row + sum(TRACK) / 2)
        rises[(side, bottom)].append(y_row + sum(TRACK) / 2)

    # guard between the two segments' line ends
    split = vx_columns(row)[-1] if VX_WEST[row] else vx_columns(row)[0] - 1
    x_split = origin(split, row)[0] + PLATE + (PITCH_X - PLATE) / 2
    box(top, MET4, x_split - SPLIT_GUARD / 2, y_row - 0.01, x_split + SPLIT_GUARD / 2, y_row + PLATE + 0.01)

# risers down to the south runs, which join the two sides under the south dummy row
for (side, net), levels in rises.items():
    x = riser[(side, net)]
    y_run = south_run[net]
    box(top, MET1, x - 0.2, y_run - 0.16, x + 0.2, max(levels) + 0.16)
    if net != "pl":
        via1(top, x, y_run)
for net in ("pm", "pr"):
    y = south_run[net]
    box(top, MET2, riser[("west", net)] - 0.16, y - 0.2, riser[("east", net)] + 0.16, y + 0.2)

# top-plate trunks beyond the ring: vx on met5 inside, vxr on met4 outside, joined over the north
north_vx = ring_top + 2.4
north_vxr = ring_top + 4.6
for side in ("west", "east"):
    x_vx, x_vxr = trunk_x[side]["vx"], trunk_x[side]["vxr"]
    vx_levels = [y for s, net, y in line_ends if s == side and net == "vx"]
    vxr_levels = [y for s, net, y in line_ends if s == side and net == "vxr"]
    for y in vx_levels:
        square(top, MET4, x_vx, y, 1.2)
        square(top, VIA4, x_vx, y, 0.8)
    box(top, MET5, x_vx - 0.8, min(vx_levels) - 0.8, x_vx + 0.8, north_vx + 0.8)
    box(top, MET4, x_vxr - 0.3, min(vxr_levels) - 0.3, x_vxr + 0.3, north_vxr + 0.3)
box(top, MET5, trunk_x["west"]["vx"] - 0.8, north_vx - 0.8, trunk_x["east"]["vx"] + 0.8, north_vx + 0.8)
box(top, MET4, trunk_x["west"]["vxr"] - 0.3, north_vxr - 0.3, trunk_x["east"]["vxr"] + 0.3, north_vxr + 0.3)

# substrate tap under the north edge of the sheet
tap_y = ring_top + 0.9
tap_left, tap_right = ring_left + 1.0, ring_right - 1.0
box(top, TAP, tap_left, tap_y - 0.25, tap_right, tap_y + 0.25)
box(top, PSDM, tap_left - 0.125, tap_y - 0.375, tap_right + 0.125, tap_y + 0.375)
box(top, LI, tap_left, tap_y - 0.25, tap_right, tap_y + 0.25)
box(top, MET1, tap_left, tap_y - 0.25, tap_right, tap_y + 0.25)
box(top, MET2, tap_left, tap_y - 0.25, tap_right, tap_y + 0.25)
box(top, MET3, ring_left, ring_top, ring_right, tap_y + 0.3)
steps = int((tap_right - tap_left - 0.6) / 0.6)
for k in range(steps + 1):
    x = tap_left + 0.3 + k * 0.6
    square(top, LICON, x, tap_y, 0.17)
    square(top, MCON, x, tap_y, 0.17)
    if k % 2 == 0:
        square(top, VIA, x, tap_y, 0.15)
        square(top, VIA2, x, tap_y, 0.2)

# ports
label(top, MET2_LABEL, "pm", riser[("west", "pm")] + 2.0, south_run["pm"])
label(top, MET1_LABEL, "pl", riser[("east", "pl")], south_run["pl"])
label(top, MET2_LABEL, "pr", riser[("west", "pr")] + 2.0, south_run["pr"])
label(top, MET5_LABEL, "vx", trunk_x["west"]["vx"], north_vx)
label(top, MET4_LABEL, "vxr", trunk_x["west"]["vxr"], north_vxr)
label(top, MET3_LABEL, "vss", ring_left + 1.0, ring_bottom + 1.0)

layout.write(sys.argv[1])
