import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from primitives import Drawing, Tie  # noqa: E402

# devices: type, w, l (um), fingers, drain, gate, source, bulk, as in spice/hakus_reg.spice
# a split device is drawn as its parallel pieces (XM3A and XM3B make XM3)
DEVICES = {
    "XM1": ("pmos", 4.0, 4.0, 1, "tail", "PB", "VSTORE", "VSTORE"),
    "XM2": ("pmos", 4.0, 4.0, 1, "tail", "PB", "VSTORE", "VSTORE"),
    "XM3A": ("pmos", 2.0, 4.0, 1, "gate", "VREF", "tail", "tail"),
    "XM3B": ("pmos", 2.0, 4.0, 1, "gate", "VREF", "tail", "tail"),
    "XM4A": ("pmos", 2.0, 4.0, 1, "mirror", "T_REG", "tail", "tail"),
    "XM4B": ("pmos", 2.0, 4.0, 1, "mirror", "T_REG", "tail", "tail"),
    "XM5A": ("nmos", 0.5, 8.0, 1, "mirror", "mirror", "VSS", "VSS"),
    "XM5B": ("nmos", 0.5, 8.0, 1, "mirror", "mirror", "VSS", "VSS"),
    "XM6A": ("nmos", 0.5, 8.0, 1, "gate", "mirror", "VSS", "VSS"),
    "XM6B": ("nmos", 0.5, 8.0, 1, "gate", "mirror", "VSS", "VSS"),
    "XM7": ("nmos", 10.0, 0.13, 2, "VSTORE", "gate", "VSS", "VSS"),
    "XM8": ("nmos", 10.0, 0.13, 2, "VSTORE", "gate", "VSS", "VSS"),
    "XM9": ("nmos", 10.0, 0.13, 2, "VSTORE", "gate", "VSS", "VSS"),
    "XM10": ("nmos", 10.0, 0.13, 2, "VSTORE", "gate", "VSS", "VSS"),
    "XM11": ("pmos", 4.0, 4.0, 1, "weak1", "PB", "VSTORE", "VSTORE"),
    "XM12": ("pmos", 4.0, 4.0, 1, "weak2", "PB", "weak1", "VSTORE"),
    "XM13": ("pmos", 4.0, 4.0, 1, "weak3", "PB", "weak2", "VSTORE"),
    "XM14": ("pmos", 4.0, 4.0, 1, "weak", "PB", "weak3", "VSTORE"),
    "XM15A": ("nmos", 0.5, 8.0, 1, "weak", "weak", "VSS", "VSS"),
    "XM15B": ("nmos", 0.5, 8.0, 1, "weak", "weak", "VSS", "VSS"),
    "XM16A": ("nmos", 0.5, 8.0, 1, "gate", "weak", "VSS", "VSS"),
    "XM16B": ("nmos", 0.5, 8.0, 1, "gate", "weak", "VSS", "VSS"),
    "XM17A": ("nmos", 0.5, 8.0, 1, "mirror", "weak", "VSS", "VSS"),
    "XM17B": ("nmos", 0.5, 8.0, 1, "mirror", "weak", "VSS", "VSS"),
    "XM20": ("pmos", 4.0, 4.0, 1, "steer", "PB", "VSTORE", "VSTORE"),
    "XM21": ("pmos", 4.0, 0.5, 1, "above", "VREF", "steer", "steer"),
    "XM22": ("pmos", 4.0, 0.5, 1, "below", "T_REG", "steer", "steer"),
    "XM23": ("pmos", 4.0, 4.0, 1, "sink", "PB", "VSTORE", "VSTORE"),
    "XM24": ("nmos", 1.0, 4.0, 1, "sink", "sink", "VSS", "VSS"),
    "XM25": ("nmos", 1.25, 4.0, 1, "above", "sink", "VSS", "VSS"),
    "XM26": ("nmos", 1.25, 4.0, 1, "below", "sink", "VSS", "VSS"),
    "XM27": ("nmos", 0.5, 0.5, 1, "above", "above", "VSS", "VSS"),
    "XM28": ("nmos", 2.5, 0.5, 1, "pushd", "above", "VSS", "VSS"),
    "XM29": ("pmos", 2.5, 0.13, 1, "pushd", "pushd", "VSTORE", "VSTORE"),
    "XM30": ("pmos", 15.0, 0.13, 3, "gate", "pushd", "VSTORE", "VSTORE"),
    "XM31": ("pmos", 8.0, 4.0, 2, "pushd", "PB", "VSTORE", "VSTORE"),
    "XM32": ("nmos", 0.5, 0.5, 1, "below", "below", "VSS", "VSS"),
    "XM33": ("nmos", 4.0, 0.5, 1, "gate", "below", "VSS", "VSS"),
    "XM34": ("pmos", 16.0, 4.0, 4, "steer", "PB", "armrest", "VSTORE"),
    "XM35": ("pmos", 1.0, 0.13, 1, "armrest", "armed_bar", "VSTORE", "VSTORE"),
    "XM36": ("nmos", 1.75, 4.0, 1, "above", "sink", "abovearm", "VSS"),
    "XM37": ("nmos", 1.0, 0.13, 1, "abovearm", "armed", "VSS", "VSS"),
    "XM38": ("nmos", 5.0, 4.0, 2, "below", "sink", "belowarm", "VSS"),
    "XM39": ("nmos", 1.0, 0.13, 1, "belowarm", "armed", "VSS", "VSS"),
    "XM40": ("pmos", 4.0, 4.0, 1, "ready1", "PB", "VSTORE", "VSTORE"),
    "XM41": ("pmos", 4.0, 4.0, 1, "ready2", "PB", "ready1", "VSTORE"),
    "XM42": ("pmos", 4.0, 4.0, 1, "ready3", "PB", "ready2", "VSTORE"),
    "XM43": ("pmos", 4.0, 4.0, 1, "unready", "PB", "ready3", "VSTORE"),
    "XM44": ("nmos", 4.0, 4.0, 1, "unready", "NB", "VSS", "VSS"),
    "XM45": ("pmos", 4.0, 4.0, 1, "atail", "PB", "VSTORE", "VSTORE"),
    "XM46": ("pmos", 2.0, 2.0, 1, "alarm", "VREF", "atail", "atail"),
    "XM47": ("pmos", 2.0, 2.0, 1, "VSS", "T_REG", "atail", "atail"),
    "XM48": ("pmos", 4.0, 4.0, 1, "aref", "PB", "VSTORE", "VSTORE"),
    "XM49": ("nmos", 4.0, 4.0, 1, "aref", "aref", "VSS", "VSS"),
    "XM50": ("nmos", 0.75, 4.0, 1, "alarm", "aref", "VSS", "VSS"),
    "XM51": ("nmos", 0.3, 8.0, 1, "alarm", "aref", "hysteresis", "VSS"),
    "XM52": ("nmos", 0.5, 0.13, 1, "hysteresis", "armed_bar", "VSS", "VSS"),
    "XM53": ("nmos", 0.5, 0.13, 1, "alarm", "unready", "VSS", "VSS"),
    "XM54": ("pmos", 4.0, 4.0, 1, "armed_bar", "PB", "VSTORE", "VSTORE"),
    "XM55": ("nmos", 0.3, 0.5, 1, "armed_bar", "alarm", "VSS", "VSS"),
    "XM56": ("pmos", 1.0, 4.0, 1, "restbias", "PB", "VSTORE", "VSTORE"),
    "XM57": ("nmos", 1.0, 0.5, 1, "restbias", "restbias", "replica", "VSS"),
    "XM58": ("nmos", 8.0, 0.13, 2, "replica", "replica", "VSS", "VSS"),
    "XM59": ("pmos", 2.0, 0.13, 1, "floor", "armed_bar", "VSTORE", "VSTORE"),
    "XM60": ("nmos", 2.5, 0.5, 1, "floor", "restbias", "gate", "VSS"),
    "XM61": ("pmos", 0.3, 0.5, 1, "armed", "armed_bar", "VSTORE", "VSTORE"),
    "XM62": ("nmos", 0.3, 0.5, 1, "armed", "armed_bar", "VSS", "VSS"),
    # dummies: every terminal on the bulk, so LVS drops them
    "DP": ("pmos", 2.0, 4.0, 1, "tail", "tail", "tail", "tail"),
    "DN": ("nmos", 0.5, 8.0, 1, "VSS", "VSS", "VSS", "VSS"),
}

# two slices, each an nmos row, a channel of tracks and a pmos row facing it; "|" parts two wells
# the mirror and its companions are split in halves mirrored about the row's centre; the input pair is ABBA
# the steering pair sits in an n-well of its own in the upper nmos row, beside the push input's nmos devices
# the arming nodes carry tens of nanoamps, so every femtofarad delays arming on a ramp: the arming pair and
# the pmos devices on armed_bar sit in n-well islands of the upper nmos row too, and alarm, armed_bar and
# armed lie lowest in the upper channel, alarm and armed sharing one line
# the replica and the NB unit make room in a substrate island of the upper pmos row
SLICES = [
    {"nmos": ["DN", "XM17A", "XM16A", "XM15A", "XM6A", "XM5A", "XM5B", "XM6B", "XM15B", "XM16B", "XM17B", "DN",
              "tap:VSS", "XM7", "tap:VSS", "XM8", "tap:VSS", "XM9", "tap:VSS", "XM10", "tap:VSS"],
     "pmos": ["tap:VSTORE", "XM40", "XM41", "XM42", "XM43", "tap:VSTORE", "XM11", "XM12", "XM13", "tap:VSTORE",
              "XM14", "XM1", "XM2", "tap:VSTORE", "|", "tap:tail", "DP", "XM3A", "XM4A", "XM4B", "XM3B", "DP",
              "tap:tail"],
     "tracks": ["VSS", "VSTORE", "gate", "mirror", "weak", "unready", "tail", "VREF", "T_REG", "weak1", "weak2",
                "weak3", "ready1", "ready2", "ready3", "PB"]},
    {"nmos": ["XM49", "XM47", "XM46", "ntap:atail", "XM53", "XM50", "XM51", "XM55", "XM52", "XM54", "XM59", "XM35",
              "XM61", "ntap:VSTORE", "XM62", "tap:VSS", "XM39", "XM37", "XM36", "XM27", "XM28", "XM25", "XM21",
              "XM22", "ntap:steer", "XM33", "XM32", "XM38", "XM26", "XM24"],
     "pmos": ["tap:VSTORE", "XM45", "XM48", "XM56", "tap:VSTORE", "|", "ptap:VSS", "XM57", "XM58", "XM60", "XM44",
              "ptap:VSS", "|", "at:XM37", "tap:VSTORE", "XM31", "XM29", "XM30", "tap:VSTORE", "XM23", "XM34",
              "tap:VSTORE", "XM20", "tap:VSTORE"],
     "tracks": [("alarm", "armed"), "armed_bar", "hysteresis", "unready", "VSS", "aref", "atail", "floor", "gate",
                "pushd", "abovearm", "belowarm", "sink", "below", "VREF", "T_REG", "armrest", "steer", "restbias",
                "replica", "NB", "PB", "VSTORE"]},
]
# the shunt sinks a few mA between VSTORE and VSS
WIDE = {"VSS": 2.0, "VSTORE": 2.0, "gate": 0.6}
# drawn mirrored, drain on the left
MIRRORED = {"XM25", "XM21", "XM22", "XM51", "XM52"}
# the push's input node, whose every femtofarad delays the clamp: no track, one bar along its row
BAR = "above"
PORTS = ["VSTORE", "VREF", "T_REG", "PB", "NB", "VSS"]
TRACK = 0.4
TRACK_SPACE = 0.5
DEVICE_GAP = 0.8
WELL_GAP = 3.0
SPINE_SPACE = 0.6

draw = Drawing("hakus_reg")
layout, top, layer = draw.layout, draw.top, draw.layer
rect, via_stack, via_array, pcell, boxes = draw.rect, draw.via_stack, draw.via_array, draw.pcell, draw.boxes


def unique(found):
    return sorted({(box.left, box.bottom, box.right, box.top): box for box in found}.values(), key=lambda box: box.left)


# devices in local coordinates: Activ from y = 0 up, one terminal a strip at the top end, gates joined below
class Device:
    def __init__(self, name):
        self.name = name
        self.kind, w, l, fingers, drain, gate, source, _ = DEVICES[name]
        self.cell = pcell(self.kind, w=w, l=l, ng=fingers)
        strips = unique(boxes(self.cell, "Metal1"))
        poly = unique(boxes(self.cell, "GatPoly"))
        self.activ = self.cell.dbbox_per_layer(layer["Activ"])
        self.terminals = [(drain if index % 2 else source, strip.center().x, strip.top - 0.15)
                          for index, strip in enumerate(strips)]
        bottom, first = poly[0].bottom, poly[0].center().x
        via = (strips[0].left - 0.44, bottom - 0.24)
        self.local = [("GatPoly", db.DBox(min(first - 0.15, poly[0].left), bottom - 0.40,
                                          max(poly[-1].center().x + 0.15, poly[-1].right), bottom)),
                      ("Cont", db.DBox(first - 0.08, bottom - 0.32, first + 0.08, bottom - 0.16)),
                      ("Metal1", db.DBox(via[0] - 0.15, bottom - 0.37, first + 0.13, bottom - 0.11))]
        for net, x, y in self.terminals:
            self.local.append(("Metal1", db.DBox(x - 0.16, y - 0.145, x + 0.16, y + 0.145)))
        self.extent = db.DBox(via[0] - 0.16, bottom - 0.40, self.activ.right, self.activ.top)
        self.terminals.append((gate, *via))


def build_row(names, kind, line, below=()):
    """Left to right from x = 0, terminal ends on `line`: nmos Activ below it, pmos above it, mirrored.

    "at:NAME" moves on to the left end of NAME in the row below. An nmos row's n-well islands are its runs
    of pmos devices and n-well ties, and a pmos row draws no n-well over a part with nmos devices and ptaps only.
    """
    height = max(DEVICES[name][1] / DEVICES[name][3] for name in names if name in DEVICES)
    items, segments, cursor = [], [[]], 0.0
    for name in names:
        if name == "|":
            cursor += WELL_GAP - DEVICE_GAP
            segments.append([])
            continue
        if name.startswith("at:"):
            cursor = max(cursor, next(item.world.left for item in below if item.name == name[3:]))
            continue
        if name.startswith("tap:"):
            item = Tie(draw, "ptap1" if kind == "nmos" else "ntap1", name[4:], height)
        elif name.startswith("ntap:") or name.startswith("ptap:"):
            item = Tie(draw, name[:4] + "1", name[5:], height)
        else:
            item = Device(name)
        flip = name in MIRRORED
        x = cursor + item.extent.right if flip else cursor - item.extent.left
        if kind == "nmos":
            transform = db.DTrans(db.DTrans.M90 if flip else db.DTrans.R0, db.DVector(x, line - item.activ.top))
        else:
            transform = db.DTrans(db.DTrans.R180 if flip else db.DTrans.M0, db.DVector(x, line + item.activ.top))
        draw.place_item(item, transform)
        well = item.kind in ("pmos", "ntap1")
        if kind == "nmos" and segments[-1] and (segments[-1][-1].kind in ("pmos", "ntap1")) != well:
            segments.append([])
        items.append(item)
        segments[-1].append(item)
        cursor += item.extent.width() + DEVICE_GAP
    return items, segments, height


# slices from the bottom up: substrate tie, nmos row, channel, pmos row
tracks, reach, rows = [], [], []
base = 0.0
for plan in SLICES:
    nmos_line = base + 0.78 + 1.6 + max(DEVICES[name][1] / DEVICES[name][3] for name in plan["nmos"] if name in DEVICES)
    nmos, islands, _ = build_row(plan["nmos"], "nmos", nmos_line)
    track_y, y = {}, nmos_line + 1.0
    for group in plan["tracks"]:
        group = group if isinstance(group, tuple) else (group,)
        width = max(WIDE.get(net, TRACK) for net in group)
        for net in group:
            track_y[net] = (y + width / 2, width)
        y += width + TRACK_SPACE
    pmos_line = y - TRACK_SPACE + 1.0
    pmos, wells, pmos_height = build_row(plan["pmos"], "pmos", pmos_line, nmos)
    tracks.append(track_y)
    reach.append({net: [] for net in track_y})
    rows.append((nmos, pmos, base))

    for segment in wells + islands:
        box = db.DBox()
        for item in segment:
            if item.kind in ("pmos", "ntap1"):
                box += item.world_activ
        if not box.empty():
            rect("NWell", box.left - 0.31, box.bottom - 0.31, box.right + 0.31, box.top + 0.31)
    base = pmos_line + pmos_height + 0.7 + 2.0


def to_track(slice_index, net, point, metal):
    """Straight line from a terminal to its track, on Metal2 (nmos) or Metal4 (pmos)."""
    centre, width = tracks[slice_index][net]
    toward = 1 if centre > point.y else -1
    rect(metal, point.x - 0.13, point.y - toward * 0.15, point.x + 0.13, centre + toward * 0.15)
    rect({"Metal2": "Via2", "Metal4": "Via3"}[metal], point.x - 0.095, centre - 0.095, point.x + 0.095, centre + 0.095)
    reach[slice_index][net].append(point.x)


for index, (nmos, pmos, base) in enumerate(rows):
    for item in nmos:
        for net, point in item.points:
            if net != BAR:
                via_stack(point.x, point.y, "Metal1", "Metal2")
                to_track(index, net, point, "Metal2")
    for item in pmos:
        for net, point in item.points:
            via_stack(point.x, point.y, "Metal1", "Metal4")
            to_track(index, net, point, "Metal4")

    # substrate tie under the nmos row, joined to VSS at both ends
    left, right = min(item.world.left for item in nmos), max(item.world.right for item in nmos)
    tie = pcell("ptap1", w=right - left + 2.0, l=0.78)
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(left - 1.0, base))))
    for x in (left - 0.5, right + 0.5):
        point = db.DPoint(x, base + 0.39)
        via_stack(point.x, point.y, "Metal1", "Metal2")
        to_track(index, "VSS", point, "Metal2")

# push input: a Metal3 bar along the drain line, gates brought up to it on Metal2
ends = [point for item in rows[1][0] for net, point in item.points if net == BAR]
bar_y = max(point.y for point in ends)
for point in ends:
    if point.y < bar_y - 0.01:
        via_stack(point.x, point.y, "Metal1", "Metal2")
        rect("Metal2", point.x - 0.13, point.y - 0.15, point.x + 0.13, bar_y + 0.15)
        rect("Via2", point.x - 0.095, bar_y - 0.095, point.x + 0.095, bar_y + 0.095)
    else:
        via_stack(point.x, point.y, "Metal1", "Metal3")
span = [point.x for point in ends]
rect("Metal3", min(span) - 0.2, bar_y - 0.15, max(span) + 0.2, bar_y + 0.15)

# spines on Metal2 left of the rows join the nets that both channels carry
shared = [net for net in tracks[0] if net in tracks[1]]
cursor = min(min(item.world.left for item in nmos + pmos) for nmos, pmos, _ in rows) - 2.0
for net in shared:
    width = WIDE.get(net, TRACK) if net in ("VSS", "VSTORE") else 0.3
    x = cursor - width / 2
    low, high = tracks[0][net][0], tracks[1][net][0]
    rect("Metal2", x - width / 2, low - tracks[0][net][1] / 2, x + width / 2, high + tracks[1][net][1] / 2)
    for index, (centre, track_width) in enumerate((tracks[0][net], tracks[1][net])):
        span = min(width, track_width) / 2 - 0.1
        via_array("Via2", x - span, centre - span, x + span, centre + span, 0.19, 0.29)
        reach[index][net].append(x - width / 2 + 0.3)
    cursor -= width + SPINE_SPACE

# capacitors right of the upper rows: Cmil over the shunt's end of the lower channel, XC2 above it
cap_x = max(item.world.right for item in rows[0][1] + rows[1][0] + rows[1][1]) + 4.0
gate_y, vstore_y, steer_y = tracks[0]["gate"][0], tracks[0]["VSTORE"][0], tracks[1]["steer"][0]
channel_top = max(centre + width / 2 for centre, width in tracks[0].values())
plates = {}
for name, size, y in (("XC1", 36.5, channel_top + 2.0), ("XC2", 20.0, channel_top + 41.5)):
    top.insert(db.DCellInstArray(pcell("cmim", w=size, l=size).cell_index(), db.DTrans(db.DVector(cap_x, y))))
    plates[name] = db.DBox(cap_x, y, cap_x + size, y + size)

# bottom plates: a stack up from the track's end, Metal5 on to the plate
for net, index, x, y, plate in (("gate", 0, cap_x + 2.0, gate_y, "XC1"), ("steer", 1, cap_x - 2.0, steer_y, "XC2")):
    via_stack(x, y, "Metal3", "Metal5", pad=0.4)
    box = plates[plate]
    turn = min(max(y, box.bottom + 1.0), box.top - 1.0)
    rect("Metal5", x - 0.5, min(y, turn) - 0.5, x + 0.5, max(y, turn) + 0.5)
    rect("Metal5", x - 0.5, turn - 0.5, max(x + 0.5, box.left), turn + 0.5)
    reach[index][net].append(x)

# top plates to VSTORE: TopMetal1 from the lower channel's VSTORE track up across both plates
x = cap_x + 6.0
via_stack(x, vstore_y, "Metal3", "Metal4")
rect("Metal4", x - 0.3, vstore_y - 0.3, x + 0.3, vstore_y + 0.3)
rect("Via4", x - 0.095, vstore_y - 0.095, x + 0.095, vstore_y + 0.095)
rect("Metal5", x - 0.8, vstore_y - 0.8, x + 0.8, vstore_y + 0.8)
via_array("TopVia1", x - 0.7, vstore_y - 0.7, x + 0.7, vstore_y + 0.7, 0.42, 0.42)
rect("TopMetal1", x - 1.1, vstore_y - 1.1, x + 1.1, plates["XC2"].top - 1.5)
reach[0]["VSTORE"].append(x)

# tracks, each as long as its farthest connection
for index, track_y in enumerate(tracks):
    for net, (centre, width) in track_y.items():
        if reach[index][net]:
            rect("Metal3", min(reach[index][net]) - 0.3, centre - width / 2, max(reach[index][net]) + 0.3,
                 centre + width / 2)

# port labels at the left ends of their tracks
for net in PORTS:
    index = 0 if net in tracks[0] else 1
    centre, width = tracks[index][net]
    left, right = min(reach[index][net]) - 0.3, max(reach[index][net]) + 0.3
    draw.label(net, "Metal3", db.DBox(left, centre - width / 2, min(left + 1.0, right), centre + width / 2))
draw.write()
