import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from primitives import Drawing  # noqa: E402

# string as in spice/hakus_div.spice: units counted from VSS, junction k joins units k and k + 1
UNITS = 75
TAPS = {24: "T_REG", 30: "T_RISE", 35: "T_FALL"}
STRIP_LENGTH = 82.0
STRIP_PITCH = 0.8

# compensation per tap: columns, units to VSTORE, units to VSS, as in tools/gen_div.py
CAP_SIZE = 3.9
GROUPS = [("T_REG", 6, 30, 58), ("T_RISE", 3, 19, 26), ("T_FALL", 3, 25, 23)]
# TopMetal1 plates 3.78 um wide, so the pitch keeps 1.64 um between columns
CAP_PITCH = 5.45
GROUP_GAP = 0.9
RAIL_GAP = 0.6

# tap tracks below the block, from the top down
TRACKS = {"T_FALL": -6.0, "T_RISE": -7.0, "T_REG": -8.0}
TRACK_WIDTH = 0.5

draw = Drawing("hakus_div")
rect, via_stack, via_array, pcell, label = draw.rect, draw.via_stack, draw.via_array, draw.pcell, draw.label

# string: a dummy strip at each end, units 1 to 75 between, every strip straight
unit = pcell("rhigh", w=0.5, l=STRIP_LENGTH, b=0)
for strip in range(UNITS + 2):
    draw.place(unit, strip * STRIP_PITCH, 0.0)


def head(strip, end):
    """M1 head of a strip at the bottom (0) or top (1) end."""
    x = strip * STRIP_PITCH
    y = STRIP_LENGTH + 0.15 if end else -0.41
    return db.DBox(x + 0.02, y, x + 0.48, y + 0.26)


def junction_end(node):
    """Odd junctions join at the top, even ones at the bottom."""
    return node % 2


# units in series, alternate ends joined on M1
for node in range(1, UNITS):
    end = junction_end(node)
    rect("Metal1", head(node, end).left, head(node, end).bottom, head(node + 1, end).right, head(node, end).top)

# substrate ties below and above the string, joined on the left, all VSS
string_right = (UNITS + 1) * STRIP_PITCH + 0.5
tie_bottom, tie_top, tie_left = -2.08, STRIP_LENGTH + 1.3, -2.3
cap_left = string_right + 1.5
group_widths = [(columns - 1) * CAP_PITCH + CAP_SIZE + 1.2 for _, columns, _, _ in GROUPS]
groups_width = sum(group_widths) + GROUP_GAP * (len(GROUPS) - 1)
cap_right = cap_left + groups_width
for y, width in ((tie_bottom, cap_right - tie_left), (tie_top, string_right - tie_left)):
    draw.place(pcell("ptap1", w=width, l=0.78), tie_left, y)
tie_y = tie_bottom + 0.39
rect("Metal1", tie_left + 0.08, tie_y, tie_left + 0.58, tie_top + 0.39)

# VSS ends: unit 1 below, both ends of each dummy
rect("Metal1", head(0, 0).left, tie_y, head(1, 0).right, head(0, 0).top)
for strip in (0, UNITS + 1):
    box = head(strip, 1)
    rect("Metal1", box.left, box.bottom, box.right, tie_top + 0.39)
box = head(UNITS + 1, 0)
rect("Metal1", box.left, tie_y, box.right, box.top)

# taps
# Every tap leaves on a like M2 line that spans the whole string over the gap at its
# junction, whichever end that is, so the three lines see the same strips beside them.
tap_x = {}
for node, net in TAPS.items():
    end = junction_end(node)
    x = node * STRIP_PITCH + 0.65
    y = head(node, end).center().y
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal2", x - 0.15, TRACKS[net] - 0.15, x + 0.15, head(0, 1).top)
    rect("Via2", x - 0.095, TRACKS[net] - 0.095, x + 0.095, TRACKS[net] + 0.095)
    tap_x[net] = x

# compensation array right of the string: per tap, VSTORE rows at the top, VSS rows at the bottom
cap = pcell("cmim", w=CAP_SIZE, l=CAP_SIZE)
rows = max(math.ceil(upper / columns) + math.ceil(lower / columns) for _, columns, upper, lower in GROUPS)
array_bottom = -1.0
array_top = array_bottom + (rows - 1) * CAP_PITCH + CAP_SIZE + 1.2 + RAIL_GAP
group_left = cap_left
pad_x = {}
for net, columns, upper, lower in GROUPS:
    sites = [(index % columns, rows - 1 - index // columns, RAIL_GAP) for index in range(upper)]
    sites += [(index % columns, index // columns, 0.0) for index in range(lower)]
    highest, plates = {}, {0.0: db.DBox(), RAIL_GAP: db.DBox()}
    for column, row, lift in sites:
        x = group_left + column * CAP_PITCH + 0.6
        y = array_bottom + row * CAP_PITCH + lift + 0.6
        draw.place(cap, x, y)
        highest[column] = max(highest.get(column, y), y)
        plates[lift] += db.DBox(x - 0.6, y - 0.6, x + CAP_SIZE + 0.6, y + CAP_SIZE + 0.6)

    # bottom plates of one rail as one sheet
    for box in plates.values():
        rect("Metal5", box.left, box.bottom, box.right, box.top)

    # top plates: one TopMetal1 strap a column, joined by a bar below the array
    bar_top = array_bottom - 1.6
    for column in range(columns):
        x = group_left + column * CAP_PITCH + 0.6
        rect("TopMetal1", x + 0.06, bar_top - 2.0, x + CAP_SIZE - 0.06, highest[column] + CAP_SIZE - 0.06)
    right = group_left + (columns - 1) * CAP_PITCH + CAP_SIZE + 1.2
    rect("TopMetal1", group_left + 0.66, bar_top - 2.0, right - 0.66, bar_top)

    # down to the tap's track at the middle of the bar
    x = round((group_left + right) / 2, 2)
    rect("Metal5", x - 1.5, bar_top - 2.0, x + 1.5, bar_top)
    via_array("TopVia1", x - 1.05, bar_top - 1.55, x + 1.05, bar_top - 0.45, 0.42, 0.42)
    via_array("Via4", x - 0.5, bar_top - 1.5, x + 0.5, bar_top - 0.5, 0.19, 0.22)
    rect("Metal4", x - 0.6, TRACKS[net] - 0.15, x + 0.6, bar_top - 0.4)
    rect("Via3", x - 0.095, TRACKS[net] - 0.095, x + 0.095, TRACKS[net] + 0.095)
    pad_x[net] = x
    group_left = right + GROUP_GAP

# bottom plates: VSTORE bar along the top, VSS bar along the bottom over the tie
string_top_x = UNITS * STRIP_PITCH + 0.25
rect("Metal5", string_top_x - 0.5, array_top, cap_right, array_top + 1.0)
rect("Metal5", cap_left, array_bottom - 1.0, cap_right, array_bottom)
for index in range(8):
    via_stack(round(cap_left + 0.5 + index * (groups_width - 1.0) / 7, 2), tie_y, "Metal1", "Metal5")

# VSTORE from the top of unit 75 up to its bar
box = head(UNITS, 1)
y = array_top + 0.5
rect("Via1", string_top_x - 0.095, box.center().y - 0.095, string_top_x + 0.095, box.center().y + 0.095)
rect("Metal2", string_top_x - 0.15, box.center().y - 0.15, string_top_x + 0.15, y + 0.3)
via_stack(string_top_x, y, "Metal2", "Metal5")

# tap tracks
for net, y in TRACKS.items():
    left = min(tap_x[net], pad_x[net])
    rect("Metal3", left - 0.3, y - TRACK_WIDTH / 2, max(tap_x[net], pad_x[net]) + 0.6, y + TRACK_WIDTH / 2)
    label(net, "Metal3", db.DBox(left - 0.3, y - TRACK_WIDTH / 2, left + 0.7, y + TRACK_WIDTH / 2))

# port labels
label("VSTORE", "Metal5", db.DBox(cap_right - 2.0, array_top, cap_right, array_top + 1.0))
label("VSS", "Metal5", db.DBox(cap_right - 2.0, array_bottom - 1.0, cap_right, array_bottom))
draw.write()
