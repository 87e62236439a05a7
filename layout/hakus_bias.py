import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from primitives import Drawing, Tie  # noqa: E402

# devices: type, w, l (um), drain, gate, source, as in spice/hakus_bias.spice
DEVICES = {
    "XM1": ("pmos", 4.0, 4.0, "PB", "PB", "VSTORE"),
    "XM2": ("pmos", 4.0, 4.0, "NB", "PB", "VSTORE"),
    "XM3": ("nmos", 4.0, 4.0, "NB", "NB", "VSS"),
    "XM12": ("pmos", 0.5, 2.0, "NB", "kick", "VSTORE"),
    "XM13": ("pmos", 4.0, 4.0, "kick", "PB", "VSTORE"),
    "dummy_n": ("nmos", 4.0, 4.0, "VSS", "VSS", "VSS"),
    "dummy_p": ("pmos", 4.0, 4.0, "VSTORE", "VSTORE", "VSTORE"),
}
for index in range(4, 12):
    DEVICES[f"XM{index}"] = ("nmos", 4.0, 4.0, "PB", "NB", "source")

# 1:8 pair, common centroid with the unit in the middle, one ring of dummies
ARRAY = [["dummy_n"] * 5,
         ["dummy_n", "XM4", "XM5", "XM6", "dummy_n"],
         ["dummy_n", "XM7", "XM3", "XM8", "dummy_n"],
         ["dummy_n", "XM9", "XM10", "XM11", "dummy_n"],
         ["dummy_n"] * 5]
PMOS_ROW = ["tap", "dummy_p", "XM1", "XM2", "dummy_p", "XM13", "XM12", "tap"]

# channel tracks above each array row and around the pmos row, from the bottom up: net, width
ARRAY_TRACKS = [("VSS", 0.5), ("source", 0.4), ("PB", 0.4), ("NB", 0.4)]
GATE_TRACKS = [("PB", 0.4), ("kick", 0.4)]
TOP_TRACKS = [("NB", 0.4), ("PB", 0.4), ("kick", 0.4), ("VSS", 0.6), ("VSTORE", 1.0)]
TRACK_SPACE = 0.4
COLUMN_PITCH = 6.2
ROW_PITCH = 8.8
RING_GAP = 1.5
RESISTOR_COUNT = 13
RESISTOR_PITCH = 1.8
RESISTOR_LENGTH = 82.0

draw = Drawing("hakus_bias")
layout, top, layer = draw.layout, draw.top, draw.layer
rect, via_stack, via_array, pcell, boxes = draw.rect, draw.via_stack, draw.via_array, draw.pcell, draw.boxes
reach = {}


class Device:
    """Transistor with its terminals at the top end and the gate pad below, in local coordinates."""

    def __init__(self, name):
        self.name = name
        kind, w, l, self.drain, self.gate, self.source = DEVICES[name]
        self.kind, self.dummy = kind, name.startswith("dummy")
        self.cell = pcell(kind, w=w, l=l)
        metal = boxes(self.cell, "Metal1")
        poly = boxes(self.cell, "GatPoly")[0]
        self.activ = self.cell.dbbox_per_layer(layer["Activ"])
        self.strips = (metal[0], metal[-1])
        gate_x, self.gate_bottom = poly.center().x, poly.bottom
        self.local = [("GatPoly", db.DBox(gate_x - 0.15, self.gate_bottom - 0.40, gate_x + 0.15, self.gate_bottom)),
                      ("Cont", db.DBox(gate_x - 0.08, self.gate_bottom - 0.32, gate_x + 0.08, self.gate_bottom - 0.16))]
        pad_y = (self.gate_bottom - 0.37, self.gate_bottom - 0.11)
        if self.dummy:
            # gate, source and drain joined on Metal1, so the extractor sees a shorted dummy
            self.local.append(("Metal1", db.DBox(metal[0].left, pad_y[0], metal[-1].right, pad_y[1])))
            for strip in self.strips:
                self.local.append(("Metal1", db.DBox(strip.left, pad_y[0], strip.right, strip.top)))
            self.terminals = [(self.drain, metal[-1].center().x, metal[-1].top - 0.15)]
        else:
            self.terminals = [(self.source, metal[0].center().x, metal[0].top - 0.15),
                              (self.drain, metal[-1].center().x, metal[-1].top - 0.15)]
            gate_via = (metal[0].left - 0.44, self.gate_bottom - 0.24)
            self.local.append(("Metal1", db.DBox(gate_via[0] - 0.15, pad_y[0], gate_x + 0.13, pad_y[1])))
            self.gate_point = gate_via
        for net, x, y in self.terminals:
            self.local.append(("Metal1", db.DBox(x - 0.16, y - 0.145, x + 0.16, y + 0.145)))
        self.extent = db.DBox(metal[0].left - 0.72, self.gate_bottom - 0.40, self.activ.right, self.activ.top)


def place(item, x, y):
    draw.place_item(item, db.DTrans(db.DVector(x, y)))
    if hasattr(item, "gate_point"):
        item.gate_world = item.transform * db.DPoint(*item.gate_point)


def channel(tracks, bottom):
    """Track centres and widths from `bottom` up; returns them and the channel's top."""
    placed, y = {}, bottom
    for net, width in tracks:
        placed[net] = (y + width / 2, width)
        y += width + TRACK_SPACE
    return placed, y - TRACK_SPACE


def to_track(net, point, tracks):
    """Straight Metal2 line from a terminal's via to its track, Via2 on the track."""
    centre, width = tracks[net]
    toward = 1 if centre > point.y else -1
    via_stack(point.x, point.y, "Metal1", "Metal2")
    rect("Metal2", point.x - 0.13, point.y - toward * 0.15, point.x + 0.13, centre + toward * 0.15)
    rect("Via2", point.x - 0.095, centre - 0.095, point.x + 0.095, centre + 0.095)
    reach.setdefault((id(tracks), net), []).append(point.x)


def bus(net, x, crossings, low, high):
    """Vertical Metal4 line from y = low to y = high, with Via3 onto each of the net's tracks it crosses."""
    rect("Metal4", x - 0.2, low, x + 0.2, high)
    for tracks in crossings:
        centre = tracks[net][0]
        rect("Via3", x - 0.095, centre - 0.095, x + 0.095, centre + 0.095)
        reach.setdefault((id(tracks), net), []).append(x)


# nmos array, Activ of row 0 from y = 0
array = [[Device(name) for name in row] for row in ARRAY]
for r, row in enumerate(array):
    for c, item in enumerate(row):
        place(item, c * COLUMN_PITCH, r * ROW_PITCH)
array_left = min(item.world_activ.left for item in array[0])
array_right = max(item.world_activ.right for item in array[0])
array_top = max(item.world_activ.top for item in array[-1])
channels = [channel(ARRAY_TRACKS, r * ROW_PITCH + 4.6)[0] for r in range(len(ARRAY) - 1)]

# substrate ring: four ptap1 strips joined on Metal1
ring_left = array_left - RING_GAP - 0.78 - 0.5
ring_right = array_right + RING_GAP + 0.5
ring_bottom = array[0][0].transform.disp.y + array[0][0].gate_bottom - 0.40 - RING_GAP - 0.78
ring_top = array_top + RING_GAP + 0.78
for x0, y0, width, height in ((ring_left, ring_bottom, ring_right - ring_left, 0.78),
                              (ring_left, ring_top - 0.78, ring_right - ring_left, 0.78),
                              (ring_left, ring_bottom + 1.2, 0.78, ring_top - ring_bottom - 2.4),
                              (ring_right - 0.78, ring_bottom + 1.2, 0.78, ring_top - ring_bottom - 2.4)):
    draw.place(pcell("ptap1", w=round(width, 3), l=round(height, 3)), x0, y0)
rect("Metal1", ring_left + 0.07, ring_bottom + 0.07, ring_right - 0.07, ring_bottom + 0.71)
rect("Metal1", ring_left + 0.07, ring_top - 0.71, ring_right - 0.07, ring_top - 0.07)
rect("Metal1", ring_left + 0.07, ring_bottom + 0.07, ring_left + 0.71, ring_top - 0.07)
rect("Metal1", ring_right - 0.71, ring_bottom + 0.07, ring_right - 0.07, ring_top - 0.07)

# dummies tied to the ring on Metal1
for r, row in enumerate(array):
    for c, item in enumerate(row):
        if not item.dummy:
            continue
        box = item.transform * db.DBox(item.strips[0].left, item.gate_bottom - 0.37, item.strips[1].right,
                                       item.gate_bottom - 0.11)
        if r == 0:
            rect("Metal1", box.left, ring_bottom + 0.5, box.left + 0.5, box.top)
        elif r == len(array) - 1:
            for strip in item.strips:
                strip = item.transform * strip
                rect("Metal1", strip.left, strip.top - 0.2, strip.right, ring_top - 0.5)
        elif c == 0:
            rect("Metal1", ring_left + 0.5, box.bottom, box.right, box.top)
        else:
            rect("Metal1", box.left, box.bottom, ring_right - 0.5, box.top)

# array terminals up to the channel above, gates down to the channel below
for r, row in enumerate(array):
    for item in row:
        if item.dummy:
            continue
        for net, point in item.points:
            to_track(net, point, channels[r])
        to_track(item.gate, item.gate_world, channels[r - 1])

# every array VSS track tied to the ring on both sides
for tracks in channels:
    for x in (ring_left + 0.39, ring_right - 0.39):
        via_stack(x, tracks["VSS"][0], "Metal1", "Metal3")
        reach.setdefault((id(tracks), "VSS"), []).append(x)

# pmos row over the ring, its gates on a channel below it
gate_tracks, gate_top = channel(GATE_TRACKS, ring_top + 1.6)
row_y = gate_top + 1.6
pmos, x = [], ring_left
for name in PMOS_ROW:
    item = Tie(draw, "ntap1", "VSTORE", 4.0) if name == "tap" else Device(name)
    place(item, x - item.extent.left, row_y)
    pmos.append(item)
    x += item.extent.width() + 0.8
top_tracks, top_top = channel(TOP_TRACKS, row_y + 4.6)
for item in pmos:
    for net, point in item.points:
        to_track(net, point, top_tracks)
    if hasattr(item, "gate_world"):
        to_track(item.gate, item.gate_world, gate_tracks)
well = db.DBox()
for item in pmos:
    well += item.world_activ
rect("NWell", well.left - 0.31, well.bottom - 0.31, well.right + 0.31, well.top + 0.31)

# vertical buses over the array and the pmos row
middle = (array_left + array_right) / 2
bus("NB", middle - 1.0, channels[:-1] + [top_tracks], channels[0]["NB"][0] - 0.3, top_tracks["NB"][0] + 0.3)
bus("PB", middle + 3.0, channels[1:] + [gate_tracks, top_tracks], channels[1]["PB"][0] - 0.3,
    top_tracks["PB"][0] + 0.3)
bus("VSS", middle + 5.0, channels[-1:] + [top_tracks], channels[-1]["VSS"][0] - 0.3, top_tracks["VSS"][0] + 0.3)
xm12 = pmos[PMOS_ROW.index("XM12")]
kick_x = xm12.gate_world.x + 1.2
bus("kick", kick_x, [gate_tracks, top_tracks], gate_tracks["kick"][0] - 0.3, top_tracks["kick"][0] + 0.3)

# resistor string beside the array, a dummy unit at each end, folded at both ends on Metal1
resistor = pcell("rhigh", w=0.5, l=RESISTOR_LENGTH, b=0)
pmos_right = max(item.world_activ.right for item in pmos)
res_left = max(ring_right, pmos_right + 0.31) + 3.5
res_bottom = ring_bottom + 2.0
heads = []
for index in range(RESISTOR_COUNT + 2):
    x = res_left + index * RESISTOR_PITCH
    draw.place(resistor, x, res_bottom)
    heads.append((db.DBox(x + 0.02, res_bottom - 0.41, x + 0.48, res_bottom - 0.15),
                  db.DBox(x + 0.02, res_bottom + RESISTOR_LENGTH + 0.15, x + 0.48, res_bottom + RESISTOR_LENGTH + 0.41)))
for index in range(1, RESISTOR_COUNT):
    end = heads[index][0] if index % 2 else heads[index][1]
    rect("Metal1", end.left, end.bottom, heads[index + 1][0 if index % 2 else 1].right, end.top)

# dummy units: both ends on one strap, the strap on the VSS rail
rail_y = ring_bottom - 1.5
for index, side in ((0, -1), (RESISTOR_COUNT + 1, 1)):
    low, high = heads[index]
    strap = low.center().x + side * 0.8
    rect("Metal1", min(low.left, strap - 0.15), low.bottom, max(low.right, strap + 0.15), low.top)
    rect("Metal1", min(high.left, strap - 0.15), high.bottom, max(high.right, strap + 0.15), high.top)
    rect("Metal1", strap - 0.15, rail_y - 0.3, strap + 0.15, high.top)
    via_stack(strap, rail_y, "Metal1", "Metal3")

# string ends: the last unit onto the VSS rail, the first up to the source bus
last = heads[RESISTOR_COUNT][0]
rect("Metal1", last.left, rail_y - 0.3, last.left + 0.3, last.top)
via_stack(last.left + 0.15, rail_y, "Metal1", "Metal3")
first = heads[1][1].center()
source_x = res_left - 1.8
via_stack(first.x, first.y, "Metal1", "Metal4")
rect("Metal4", source_x - 0.2, first.y - 0.2, first.x + 0.2, first.y + 0.2)
bus("source", source_x, channels[1:], channels[1]["source"][0] - 0.3, first.y + 0.2)

# VSS rail under the ring and the string, tied to the ring's bottom strip
rail_right = heads[-1][0].center().x + 1.1
rect("Metal3", ring_left, rail_y - 0.5, rail_right, rail_y + 0.5)
for x in (ring_left + 1.0, (ring_left + ring_right) / 2, ring_right - 1.0):
    rect("Metal1", x - 0.15, rail_y - 0.3, x + 0.15, ring_bottom + 0.4)
    via_stack(x, rail_y, "Metal1", "Metal3")

# hold capacitor over the top channel: bottom plate to the VSS track, top plate to the kick track
cap_size = 8.0
cap_x, cap_y = ring_left + 1.0, top_top + 3.0
draw.place(pcell("cmim", w=cap_size, l=cap_size), cap_x, cap_y)
plate_x = cap_x + 2.0
rect("Metal5", plate_x - 0.8, cap_y - 2.2, plate_x + 0.8, cap_y - 0.5)
via_array("Via4", plate_x - 0.6, cap_y - 2.0, plate_x + 0.6, cap_y - 0.8, 0.19, 0.22)
rect("Metal4", plate_x - 0.7, cap_y - 2.1, plate_x + 0.7, cap_y - 0.7)
vss_y = top_tracks["VSS"][0]
rect("Metal4", plate_x - 0.25, vss_y - 0.25, plate_x + 0.25, cap_y - 1.5)
rect("Via3", plate_x - 0.095, vss_y - 0.095, plate_x + 0.095, vss_y + 0.095)
reach[(id(top_tracks), "VSS")].append(plate_x)
tab_x = cap_x + cap_size + 2.5
rect("TopMetal1", cap_x + 4.0, cap_y + 2.0, tab_x + 1.2, cap_y + 6.0)
rect("Metal5", tab_x - 1.0, cap_y + 2.2, tab_x + 1.0, cap_y + 5.8)
via_array("TopVia1", tab_x - 0.8, cap_y + 2.4, tab_x + 0.8, cap_y + 5.6, 0.42, 0.42)
via_array("Via4", tab_x - 0.6, cap_y + 2.6, tab_x + 0.6, cap_y + 3.6, 0.19, 0.22)
rect("Metal4", tab_x - 0.7, top_tracks["kick"][0] - 0.3, tab_x + 0.7, cap_y + 3.7)
rect("Via3", tab_x - 0.095, top_tracks["kick"][0] - 0.095, tab_x + 0.095, top_tracks["kick"][0] + 0.095)
reach[(id(top_tracks), "kick")].append(tab_x)

# tracks, each as long as its farthest connection
for tracks in channels + [gate_tracks, top_tracks]:
    for net, (centre, width) in tracks.items():
        xs = reach.get((id(tracks), net))
        if xs:
            rect("Metal3", min(xs) - 0.3, centre - width / 2, max(xs) + 0.3, centre + width / 2)

# port labels, on metal in the top cell
for net in ("VSTORE", "PB", "NB"):
    centre, width = top_tracks[net]
    left = min(reach[(id(top_tracks), net)]) - 0.3
    draw.label(net, "Metal3", db.DBox(left, centre - width / 2, left + 1.0, centre + width / 2))
draw.label("VSS", "Metal3", db.DBox(ring_left, rail_y - 0.5, ring_left + 1.0, rail_y + 0.5))
draw.write()
