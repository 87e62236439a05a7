import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from primitives import Drawing, Tie  # noqa: E402

# devices: type, w, l (um), drain, gate, source, as in spice/hakus_rect.spice
DEVICES = {
    "MN1PA": ("nmos", 2.0, 0.13, "a1p", "a1n", "n1p"),
    "MN1PB": ("nmos", 16.0, 0.13, "n1p", "a1n", "VSS"),
    "MP1PA": ("pmos", 4.0, 0.13, "p1p", "a1n", "a1p"),
    "MP1PB": ("pmos", 32.0, 0.13, "v1", "a1n", "p1p"),
    "MN1NA": ("nmos", 2.0, 0.13, "a1n", "a1p", "n1n"),
    "MN1NB": ("nmos", 16.0, 0.13, "n1n", "a1p", "VSS"),
    "MP1NA": ("pmos", 4.0, 0.13, "p1n", "a1p", "a1n"),
    "MP1NB": ("pmos", 32.0, 0.13, "v1", "a1p", "p1n"),
    "MN2PA": ("nmos", 2.0, 0.13, "a2p", "a2n", "n2p"),
    "MN2PB": ("nmos", 16.0, 0.13, "n2p", "a2n", "v1"),
    "MP2PA": ("pmos", 4.0, 0.13, "p2p", "a2n", "a2p"),
    "MP2PB": ("pmos", 32.0, 0.13, "VSTORE", "a2n", "p2p"),
    "MN2NA": ("nmos", 2.0, 0.13, "a2n", "a2p", "n2n"),
    "MN2NB": ("nmos", 16.0, 0.13, "n2n", "a2p", "v1"),
    "MP2NA": ("pmos", 4.0, 0.13, "p2n", "a2p", "a2n"),
    "MP2NB": ("pmos", 32.0, 0.13, "VSTORE", "a2p", "p2n"),
    "BN1P": ("nmos", 3.0, 0.13, "n1p", "rangeb", "VSS"),
    "BN1N": ("nmos", 3.0, 0.13, "n1n", "rangeb", "VSS"),
    "BP2P": ("pmos", 6.0, 0.13, "p2p", "rangeh", "VSTORE"),
    "BP2N": ("pmos", 6.0, 0.13, "p2n", "rangeh", "VSTORE"),
    "BP1P": ("pmos", 6.0, 0.13, "v1", "rangeh", "p1p"),
    "BP1N": ("pmos", 6.0, 0.13, "v1", "rangeh", "p1n"),
    "BN2P": ("nmos", 3.0, 0.13, "n2p", "rangeb", "v1"),
    "BN2N": ("nmos", 3.0, 0.13, "n2n", "rangeb", "v1"),
    "MRI1": ("nmos", 0.5, 0.5, "rangeb", "RANGE", "VSS"),
    "MRI2": ("pmos", 1.0, 0.5, "rangeb", "RANGE", "VSTORE"),
    "MRI3": ("nmos", 0.5, 0.5, "rangeh", "rangeb", "VSS"),
    "MRI4": ("pmos", 1.0, 0.5, "rangeh", "rangeb", "VSTORE"),
    "MPD": ("nmos", 0.15, 20.0, "RANGE", "VSTORE", "VSS"),
}

# capacitors: top plate, bottom plate, w = l (um)
CAPS = {
    "CM": ("RFP", "RFN", 5.89),
    "CV1": ("v1", "VSS", 20.0),
    "C1P": ("RFP", "a1p", 29.0),
    "C1N": ("RFN", "a1n", 29.0),
    "C2P": ("RFP", "a2p", 29.0),
    "C2N": ("RFN", "a2n", 29.0),
}

# row order from the centre outward on the P side; the N side is its mirror image
NMOS_CENTRE = ["MRI1", "MPD", "MRI3"]
NMOS_HALF = ["BN2P", "MN2PB", "MN2PA", "BN1P", "MN1PB", "MN1PA"]
PMOS_CENTRE = ["MRI2", "tap:VSTORE", "MRI4"]
PMOS_HALF = ["BP2P", "MP2PB", "MP2PA", "well", "BP1P", "MP1PB", "MP1PA", "tap:v1"]

# channel tracks from the nmos row up: net, width
# the P-phase and N-phase nets in two groups, parted by quiet nets, so that no RF pair runs side by side
TRACKS = [("VSS", 2.0), ("n1p", 0.4), ("n2p", 0.4), ("a1p", 0.5), ("a2p", 0.5), ("p1p", 0.4), ("p2p", 0.4),
          ("rangeb", 0.4), ("v1", 1.0), ("RANGE", 0.4), ("rangeh", 0.4), ("n1n", 0.4), ("n2n", 0.4),
          ("a1n", 0.5), ("a2n", 0.5), ("p1n", 0.4), ("p2n", 0.4), ("VSTORE", 2.0)]
TRACK_SPACE = 0.5
RF_WIDTH = 4.0
CM_GAP = 5.2
CAP_GAP = 2.0
DEVICE_GAP = 0.8
WELL_GAP = 3.0

draw = Drawing("hakus_rect")
layout, top, layer = draw.layout, draw.top, draw.layer
rect, via_stack, via_array, pcell, boxes = draw.rect, draw.via_stack, draw.via_array, draw.pcell, draw.boxes


# devices in local coordinates: Activ from y = 0 up, terminals at the top end, gate pad below
class Device:
    def __init__(self, name):
        self.name = name
        kind, w, l, self.drain, self.gate, self.source = DEVICES[name]
        self.kind = kind
        self.cell = pcell(kind, w=w, l=l)
        metal = boxes(self.cell, "Metal1")
        poly = boxes(self.cell, "GatPoly")[0]
        self.activ = self.cell.dbbox_per_layer(layer["Activ"])
        self.terminals = [(self.source, metal[0].center().x, metal[0].top - 0.15),
                          (self.drain, metal[-1].center().x, metal[-1].top - 0.15)]
        gate_x, gate_bottom = poly.center().x, poly.bottom
        self.gate_via = (metal[0].left - 0.44, gate_bottom - 0.24)
        self.local = [("GatPoly", db.DBox(gate_x - 0.15, gate_bottom - 0.40, gate_x + 0.15, gate_bottom)),
                      ("Cont", db.DBox(gate_x - 0.08, gate_bottom - 0.32, gate_x + 0.08, gate_bottom - 0.16)),
                      ("Metal1", db.DBox(self.gate_via[0] - 0.15, gate_bottom - 0.37, gate_x + 0.13, gate_bottom - 0.11))]
        for net, x, y in self.terminals:
            self.local.append(("Metal1", db.DBox(x - 0.16, y - 0.145, x + 0.16, y + 0.145)))
        self.extent = db.DBox(self.gate_via[0] - 0.13, gate_bottom - 0.40, self.activ.right, self.activ.top)
        self.terminals.append((self.gate, *self.gate_via))


def build_row(centre, half, kind, origin_y):
    """Place a row symmetric about x = 0: centre items side by side, the P half leftwards, the N half mirrored."""
    flip_y = kind == "pmos"
    placed, mirrored = [], []
    # well ties as tall as the row's tallest device, for LU.a
    tap_height = max(DEVICES[name][1] for name in centre + half if name in DEVICES)
    items = [Device(name) if not name.startswith("tap:") else Tie(draw, "ntap1", name[4:], tap_height) for name in centre]
    width = sum(item.extent.width() for item in items) + DEVICE_GAP * (len(items) - 1)
    cursor = -width / 2
    for item in items:
        offset = cursor - item.extent.left
        base = db.DTrans(db.DTrans.M0 if flip_y else db.DTrans.R0, db.DVector(offset, origin_y(item)))
        draw.place_item(item, base)
        placed.append(item)
        cursor += item.extent.width() + DEVICE_GAP
    cursor = -width / 2 - DEVICE_GAP
    for name in half:
        if name == "well":
            cursor -= WELL_GAP
            continue
        if name.startswith("tap:"):
            item, twin = Tie(draw, "ntap1", name[4:], tap_height), Tie(draw, "ntap1", name[4:], tap_height)
        else:
            item, twin = Device(name), Device(name[:-2] + "N" + name[-1] if name[-2] == "P" else name[:-1] + "N")
        offset = cursor - item.extent.right
        base = db.DTrans(db.DTrans.M0 if flip_y else db.DTrans.R0, db.DVector(offset, origin_y(item)))
        draw.place_item(item, base)
        draw.place_item(twin, db.DTrans(db.DTrans.M90) * base)
        placed.append(item)
        mirrored.append(twin)
        cursor = offset + item.extent.left - DEVICE_GAP
    return placed + mirrored, -cursor


# nmos row, Activ bottom at y = 0
nmos, nmos_half = build_row(NMOS_CENTRE, NMOS_HALF, "nmos", lambda item: 0.0)
nmos_top = max(item.world_activ.top for item in nmos)

# channel tracks
track_y, y = {}, nmos_top + 1.0
for net, width in TRACKS:
    track_y[net] = (y + width / 2, width)
    y += width + TRACK_SPACE
channel_top = y - TRACK_SPACE

# pmos row, terminal ends at row_y facing the channel
row_y = channel_top + 1.0
pmos, pmos_half = build_row(PMOS_CENTRE, PMOS_HALF, "pmos", lambda item: row_y + item.activ.top)
core_half = max(nmos_half, pmos_half)
reach = {net: [] for net in track_y}


def to_track(net, point, metal):
    """Straight line from a terminal to its track, on Metal2 (nmos) or Metal4 (pmos)."""
    centre, width = track_y[net]
    toward = 1 if centre > point.y else -1
    rect(metal, point.x - 0.13, point.y - toward * 0.15, point.x + 0.13, centre + toward * 0.15)
    rect({"Metal2": "Via2", "Metal4": "Via3"}[metal], point.x - 0.095, centre - 0.095, point.x + 0.095, centre + 0.095)
    reach[net].append(point.x)


for item in nmos:
    for net, point in item.points:
        via_stack(point.x, point.y, "Metal1", "Metal2")
        to_track(net, point, "Metal2")
for item in pmos:
    for net, point in item.points:
        via_stack(point.x, point.y, "Metal1", "Metal4")
        to_track(net, point, "Metal4")

# wells: one per group of pmos sharing a bulk, tap included
groups = {}
for item in pmos:
    bulk = item.terminals[0][0] if isinstance(item, Tie) else ("v1" if item.name[2] == "1" else "VSTORE")
    side = 0 if bulk == "VSTORE" else (1 if item.world.center().x < 0 else 2)
    groups[side] = groups.get(side, db.DBox()) + item.world_activ
for box in groups.values():
    rect("NWell", box.left - 0.31, box.bottom - 0.31, box.right + 0.31, box.top + 0.31)
core_top = max(box.top for box in groups.values()) + 0.31

# substrate tie under the nmos row, joined to VSS at both ends
tie_y = -2.3
tie_length = 2 * nmos_half + 2.0
tie = pcell("ptap1", w=tie_length, l=0.78)
top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(-tie_length / 2, tie_y))))
for x in (-nmos_half - 0.5, nmos_half + 0.5):
    point = db.DPoint(x, tie_y + 0.39)
    via_stack(point.x, point.y, "Metal1", "Metal2")
    to_track("VSS", point, "Metal2")

# capacitors
caps = {}
for name, (_, _, size) in CAPS.items():
    caps[name] = pcell("cmim", w=size, l=size)


def place_cap(name, x, y):
    """Place by the MIM's lower left corner; returns the MIM box."""
    top.insert(db.DCellInstArray(caps[name].cell_index(), db.DTrans(db.DVector(x, y))))
    size = CAPS[name][2]
    return db.DBox(x, y, x + size, y + size)


# one row above the core: C1P C2P Cm C2N C1N, mirrored about x = 0
cap_y = core_top + 4.0
row_centre = cap_y + max(CAPS[name][2] for name in ("C1P", "C2P", "C1N", "C2N")) / 2
size = CAPS["CM"][2]
cm = place_cap("CM", -size / 2, row_centre - size / 2)
mim = {}
for side, sign in (("P", -1), ("N", 1)):
    inner = size / 2 + CM_GAP
    for index, cap in enumerate(("C2" + side, "C1" + side)):
        width = CAPS[cap][2]
        mim[cap] = place_cap(cap, -inner - width if sign < 0 else inner, cap_y)
        outer = inner + width

        # bottom plate down to the track: a Metal5 tab below the plate, a Metal4 riser clear of the core
        net = CAPS[cap][1]
        riser = sign * min(max(core_half + 1.5 + index, inner + 1.5), outer - 1.5)
        rect("Metal5", riser - 0.8, cap_y - 2.2, riser + 0.8, cap_y - 0.5)
        via_array("Via4", riser - 0.6, cap_y - 2.0, riser + 0.6, cap_y - 0.8, 0.19, 0.22)
        rect("Metal4", riser - 0.7, cap_y - 2.1, riser + 0.7, cap_y - 0.7)
        track = track_y[net][0]
        rect("Metal4", riser - 0.25, track - 0.25, riser + 0.25, cap_y - 1.5)
        rect("Via3", riser - 0.095, track - 0.095, riser + 0.095, track + 0.095)
        reach[net].append(riser)
        inner = outer + CAP_GAP

# RF rows across the top plates: RFP joins Cm's top plate, RFN reaches Cm's bottom plate through a tab
left_outer = mim["C1P"].left - 0.01
right_outer = mim["C1N"].right + 0.01
rf_low, rf_high = row_centre - RF_WIDTH / 2, row_centre + RF_WIDTH / 2
rect("TopMetal1", left_outer, rf_low, 0.0, rf_high)
rfn_start = cm.right + 0.01 + 2.0
rect("TopMetal1", rfn_start, rf_low, right_outer, rf_high)
rect("Metal5", cm.right, rf_low + 0.2, rfn_start + 2.0, rf_high - 0.2)
via_array("TopVia1", rfn_start + 0.5, rf_low + 0.6, rfn_start + 1.8, rf_high - 0.6, 0.42, 0.42)

# middle rail capacitor below the core: bottom plate to the tie, top plate up to the v1 track
size = CAPS["CV1"][2]
cv1 = place_cap("CV1", -size / 2, tie_y - 2.5 - 0.6 - size)
rect("Metal5", -1.5, cv1.top, 1.5, tie_y + 0.6)
for x in (-0.6, 0.0, 0.6):
    via_stack(x, tie_y + 0.39, "Metal1", "Metal5")
well_gap_x = (groups[1].right + groups[0].left) / 2
v1_y = track_y["v1"][0]
rect("TopMetal1", well_gap_x - 1.1, cv1.top - 3.0, -size / 2 + 1.0, cv1.top + 0.01)
rect("TopMetal1", well_gap_x - 1.1, cv1.top - 3.0, well_gap_x + 1.1, v1_y + 1.1)
rect("Metal5", well_gap_x - 0.8, v1_y - 0.8, well_gap_x + 0.8, v1_y + 0.8)
via_array("TopVia1", well_gap_x - 0.7, v1_y - 0.7, well_gap_x + 0.7, v1_y + 0.7, 0.42, 0.42)
rect("Via4", well_gap_x - 0.095, v1_y - 0.095, well_gap_x + 0.095, v1_y + 0.095)
rect("Metal4", well_gap_x - 0.3, v1_y - 0.3, well_gap_x + 0.3, v1_y + 0.3)
rect("Via3", well_gap_x - 0.095, v1_y - 0.095, well_gap_x + 0.095, v1_y + 0.095)
reach["v1"].append(well_gap_x)

# tracks, each as long as its farthest connection
for net, (centre, width) in track_y.items():
    rect("Metal3", min(reach[net]) - 0.3, centre - width / 2, max(reach[net]) + 0.3, centre + width / 2)

# port labels, on metal in the top cell
labels = [("RFP", "TopMetal1", db.DBox(left_outer, rf_low, left_outer + RF_WIDTH, rf_high)),
          ("RFN", "TopMetal1", db.DBox(right_outer - RF_WIDTH, rf_low, right_outer, rf_high))]
for net in ("VSTORE", "RANGE", "VSS"):
    centre, width = track_y[net]
    left = min(reach[net]) - 0.3
    labels.append((net, "Metal3", db.DBox(left, centre - width / 2, left + 1.0, centre + width / 2)))
for net, metal, box in labels:
    draw.label(net, metal, box)
draw.write()
