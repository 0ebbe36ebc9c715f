#!/usr/bin/env python3
import sys

import klayout.db as db

SEGMENTS = 32
UNITS = 4
DUMMIES = 2

# sub-resistor, um: the marker length is the l that Magic extracts
WIDTH = 5.73
LENGTH = 50.25
PITCH = WIDTH + 0.48
HEAD = 2.08

POLY = (66, 20)
MARKER = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
TAP = (65, 44)
PSDM = (94, 20)
RPM = (86, 20)
NPC = (95, 20)

BAR_LOW = -2.02
BAR_HIGH = 0.025
RING_GAP = 1.02
RING_WIDTH = 0.5

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def array(cell, layer, x, y, size, pitch, columns, rows):
    for i in range(columns):
        for j in range(rows):
            box(cell, layer, x + i * pitch, y + j * pitch, x + i * pitch + size, y + j * pitch + size)


def new_cell(name):
    return layout.cell(layout.add_cell(name))


# one sub-resistor with its heads and implants; the implants span the pitch so that neighbours abut
unit = new_cell("imasar_string_unit")
box(unit, POLY, 0, -HEAD, WIDTH, LENGTH + HEAD)
box(unit, MARKER, 0, 0, WIDTH, LENGTH)
box(unit, RPM, -0.24, -HEAD - 0.2, WIDTH + 0.24, LENGTH + HEAD + 0.2)
box(unit, PSDM, -0.24, -HEAD - 0.11, WIDTH + 0.24, LENGTH + HEAD + 0.11)
box(unit, NPC, -0.24, -HEAD - 0.095, WIDTH + 0.24, LENGTH + HEAD + 0.095)
for i in range(8):
    x = 0.285 + 0.71 * i
    box(unit, LICON, x, -2.0, x + 0.19, 0)
    box(unit, LICON, x, LENGTH, x + 0.19, LENGTH + 2.0)
box(unit, LI, 0, -HEAD - 0.08, WIDTH, 0.08)
box(unit, LI, 0, LENGTH - 0.08, WIDTH, LENGTH + HEAD + 0.08)

# segment tile: four units, their head contacts and one met1 bar at each end
tile = new_cell("imasar_string_tile")
for u in range(UNITS):
    tile.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(u * PITCH, 0)))
    array(tile, MCON, u * PITCH + 0.08, -1.985, 0.17, 0.36, 16, 6)
    array(tile, MCON, u * PITCH + 0.08, LENGTH + 0.015, 0.17, 0.36, 16, 6)
bar_end = (UNITS - 1) * PITCH + WIDTH - 0.02
box(tile, MET1, 0.02, BAR_LOW, bar_end, BAR_HIGH)
box(tile, MET1, 0.02, LENGTH - BAR_HIGH, bar_end, LENGTH - BAR_LOW)

# link between two bars, origin at the tap point on its lower edge
link = new_cell("imasar_string_link")
link_height = BAR_HIGH - BAR_LOW
box(link, MET2, -2.85, 0, 2.85, link_height)
for side in (-1, 1):
    for i in range(8):
        x = side * (0.36 + 0.32 * i) - (0.15 if side < 0 else 0)
        for j in range(6):
            box(link, VIA, x, 0.145 + 0.32 * j, x + 0.15, 0.295 + 0.32 * j)

# dummy: one unit whose heads are tied to the substrate ring by li
dummy = new_cell("imasar_string_dummy")
dummy.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))
box(dummy, LI, 0.5, -HEAD - RING_GAP - RING_WIDTH / 2, WIDTH - 0.5, -HEAD)
box(dummy, LI, 0.5, LENGTH + HEAD, WIDTH - 0.5, LENGTH + HEAD + RING_GAP + RING_WIDTH / 2)

top = new_cell("imasar_string")
columns = 2 * DUMMIES + SEGMENTS * UNITS
string_end = (columns - 1) * PITCH + WIDTH

# dummies at both ends
for c in list(range(DUMMIES)) + list(range(columns - DUMMIES, columns)):
    top.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(c * PITCH, 0)))

# segment k runs up for even k and down for odd k, so tap k sits on the bottom link for even k
for k in range(SEGMENTS):
    top.insert(db.DCellInstArray(tile.cell_index(), db.DTrans((DUMMIES + UNITS * k) * PITCH, 0)))
for k in range(SEGMENTS + 1):
    x = (DUMMIES + UNITS * k) * PITCH - 0.24
    y = BAR_LOW if k % 2 == 0 else LENGTH - BAR_HIGH
    top.insert(db.DCellInstArray(link.cell_index(), db.DTrans(x, y)))
    top.shapes(layout.layer(*MET2_LABEL)).insert(db.DText(f"t{k}", db.DTrans(x, y + link_height / 2)))

# reference feeds leave downward across the ring from the outer half of each end link
low_link = DUMMIES * PITCH - 0.24
high_link = (DUMMIES + UNITS * SEGMENTS) * PITCH - 0.24
feed_bottom = -HEAD - RING_GAP - RING_WIDTH - 0.2
box(top, MET1, 0.02, BAR_LOW, DUMMIES * PITCH - 0.5, BAR_HIGH)
box(top, MET1, string_end - DUMMIES * PITCH + 0.5, BAR_LOW, string_end - 0.02, BAR_HIGH)
box(top, MET2, low_link - 2.85, feed_bottom, low_link - 0.5, BAR_LOW + 0.5)
box(top, MET2, high_link + 0.5, feed_bottom, high_link + 2.85, BAR_LOW + 0.5)

# substrate ring on vss
x1, x2 = -0.24 - RING_GAP - RING_WIDTH, string_end + 0.24 + RING_GAP + RING_WIDTH
y1, y2 = -HEAD - RING_GAP - RING_WIDTH, LENGTH + HEAD + RING_GAP + RING_WIDTH
sides = [(x1, y1, x2, y1 + RING_WIDTH), (x1, y2 - RING_WIDTH, x2, y2),
         (x1, y1, x1 + RING_WIDTH, y2), (x2 - RING_WIDTH, y1, x2, y2)]
for xa, ya, xb, yb in sides:
    box(top, TAP, xa, ya, xb, yb)
    box(top, PSDM, xa - 0.125, ya - 0.125, xb + 0.125, yb + 0.125)
    box(top, LI, xa, ya, xb, yb)
    box(top, MET1, xa - 0.05, ya - 0.05, xb + 0.05, yb + 0.05)
for y in (y1, y2 - RING_WIDTH):
    count = int((x2 - x1 - 0.5) / 0.5)
    array(top, LICON, x1 + 0.165, y + 0.165, 0.17, 0.5, count + 1, 1)
    array(top, MCON, x1 + 0.165, y + 0.165, 0.17, 0.5, count + 1, 1)
for x in (x1, x2 - RING_WIDTH):
    count = int((y2 - y1 - 2.0) / 0.5)
    array(top, LICON, x + 0.165, y1 + 1.0, 0.17, 0.5, 1, count + 1)
    array(top, MCON, x + 0.165, y1 + 1.0, 0.17, 0.5, 1, count + 1)
top.shapes(layout.layer(*MET1_LABEL)).insert(db.DText("vss", db.DTrans(x1 + RING_WIDTH / 2, y1 + RING_WIDTH / 2)))

layout.write(sys.argv[1])
