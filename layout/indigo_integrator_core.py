import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = kit
sys.path += [os.path.join(kit, "python"),
             os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

CELL = "indigo_integrator_core"
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{CELL}.gds"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "psd": (14, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "metal3_pin": (30, 2), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "thickgateox": (44, 0),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def um(value):
    return f"{round(value, 3)}u"


def shapes_of(cell, name):
    return sorted((shape.dbox for shape in cell.each_shape(layer[name])), key=lambda b: (b.left, b.bottom))


# device rows
# Each unit is (finger width, length, fingers, drain, gate, source). Strips alternate
# source and drain from the left. Units tied wholly to the rail are layout dummies.
# AXIS marks the gap that sits on the common vertical axis of the rows. TIE marks a
# substrate tie column across the row, from the guard ring's bottom side to its top, where a
# row's fingers are so long and its units so many that the ring alone would leave parts of
# N+ active more than 20 um from a substrate tie (latch-up rule LU.b).

AXIS = None
TIE = "tie"


def unit(width, length, fingers, drain, gate, source):
    return (width, length, fingers, drain, gate, source)


def dummy(width, length, fingers, rail):
    return (width, length, fingers, rail, rail, rail)


def pattern(order, a, b):
    return [a if letter == "a" else b for letter in order]


top_left = unit(50, 2, 2, "fold_left", "ib", "avdd")
top_right = unit(50, 2, 2, "fold_right", "ib", "avdd")
pcasc_left = unit(12.5, 1, 1, "mirror", "pcasc_bias", "fold_left")
pcasc_right = unit(12.5, 1, 1, "int_out", "pcasc_bias", "fold_right")
pair_left = unit(50, 2, 3, "drain_left", "vref", "tail")
pair_right = unit(50, 2, 3, "drain_right", "we", "tail")
casc_left = unit(30, 0.6, 1, "fold_left", "ib", "drain_left")
casc_right = unit(30, 0.6, 1, "fold_right", "ib", "drain_right")
tail = unit(17.5, 1, 2, "tail", "tail_feed", "vss")
ncasc_left = unit(25, 1, 1, "mirror", "ncasc_bias", "sink_left")
ncasc_right = unit(25, 1, 1, "int_out", "boost_out", "sink_right")
sink_left = unit(25, 3, 1, "sink_left", "mirror", "vss")
sink_right = unit(25, 3, 1, "sink_right", "mirror", "vss")

PMOS_ROWS = [
    [dummy(50, 2, 1, "avdd"), top_left, top_right,
     unit(10, 2, 1, "ncasc_bias", "ib", "avdd"), unit(10, 2, 1, "ib", "ib", "avdd"), AXIS,
     unit(10, 2, 1, "tail_feed", "ib", "avdd"), unit(5, 2, 1, "boost_tail", "ib", "avdd"),
     top_right, top_left, dummy(50, 2, 1, "avdd")],

    [dummy(12.5, 1, 1, "avdd")] + pattern("ab", pcasc_left, pcasc_right)
    + [unit(10, 1, 1, "pcasc_bias", "pcasc_bias", "pcasc_mid")]
    + pattern("ba", pcasc_left, pcasc_right) + [dummy(12.5, 1, 1, "avdd")]
    + [dummy(2, 2, 1, "avdd"),
       unit(2, 2, 1, "boost_diode", "ncasc_mid", "boost_tail"),
       unit(2, 2, 1, "boost_out", "sink_right", "boost_tail"),
       dummy(2, 2, 1, "avdd"),
       unit(2, 2.5, 1, "pcasc_mid", "pcasc_bias", "avdd"),
       dummy(2, 2.5, 1, "avdd")],

    [dummy(4, 0.45, 1, "avdd"),
     unit(4, 0.45, 1, "we", "rst", "we"),
     unit(4, 0.45, 2, "we", "rstb", "int_fb"),
     dummy(4, 0.45, 1, "avdd"),
     unit(2, 0.45, 1, "cin_left", "park", "cin_left"),
     unit(4, 0.45, 1, "cin_left", "parkb", "cds_out"),
     unit(4, 0.45, 1, "cin_left", "park", "int_fb"),
     unit(2, 0.45, 1, "cin_left", "parkb", "cin_left"),
     dummy(4, 0.45, 1, "avdd"),
     unit(4, 0.45, 1, "x", "azb", "cds_out"),
     unit(2, 0.45, 1, "x", "az", "x"),
     dummy(4, 0.45, 1, "avdd")],
]

NMOS_ROWS = [
    [dummy(2, 0.45, 1, "vss"),
     unit(2, 0.45, 1, "we", "rstb", "we"),
     unit(4, 0.45, 1, "we", "rst", "int_fb"),
     dummy(2, 0.45, 1, "vss"),
     unit(1, 0.45, 1, "cin_left", "parkb", "cin_left"),
     unit(2, 0.45, 1, "cin_left", "park", "cds_out"),
     unit(2, 0.45, 1, "cin_left", "parkb", "int_fb"),
     unit(1, 0.45, 1, "cin_left", "park", "cin_left"),
     dummy(2, 0.45, 1, "vss"),
     unit(2, 0.45, 1, "x", "az", "cds_out"),
     unit(1, 0.45, 1, "x", "azb", "x"),
     dummy(2, 0.45, 1, "vss")],

    [dummy(2, 4, 1, "vss"),
     unit(2, 4, 1, "boost_diode", "boost_diode", "vss"),
     unit(2, 4, 1, "boost_out", "boost_diode", "vss"),
     dummy(2, 4, 1, "vss"),
     unit(2, 3.5, 1, "ncasc_mid", "ncasc_bias", "vss"),
     dummy(2, 3.5, 1, "vss")],

    [dummy(25, 3, 1, "vss")] + pattern("abba", sink_left, sink_right) + [dummy(25, 3, 1, "vss"), TIE]
    + [dummy(50, 2, 1, "vss"), pair_left, AXIS, pair_right, dummy(50, 2, 1, "vss")]
    + [TIE, dummy(30, 0.6, 1, "vss")] + pattern("abba", casc_left, casc_right) + [dummy(30, 0.6, 1, "vss")],

    [dummy(17.5, 1, 1, "vss"), tail, tail, unit(4, 1, 1, "tail_feed", "tail_feed", "vss"),
     unit(4, 1, 1, "pcasc_bias", "tail_feed", "vss"), tail, tail, dummy(17.5, 1, 1, "vss"), TIE]
    + [dummy(50, 2, 1, "vss"), pair_right, AXIS, pair_left, dummy(50, 2, 1, "vss")]
    + [TIE, dummy(25, 1, 1, "vss")] + pattern("ab", ncasc_left, ncasc_right)
    + [unit(15, 1, 1, "ncasc_bias", "ncasc_bias", "ncasc_mid")]
    + pattern("ba", ncasc_left, ncasc_right) + [dummy(25, 1, 1, "vss")],
]

UNIT_GAP = 1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
BAND_GAP = 0.8
RING_WIDTH = 1.0
RING_MARGIN = 1.2
ROW_GAP = 1.0

connections = {}


def connect(net, x, y, level):
    connections.setdefault(net, []).append((x, y, level))


def via1_stack(x, y):
    square("via1", x, y, 0.19)
    square("metal1", x, y, 0.29)


def first_contact(cell):
    return min(b.bottom for b in shapes_of(cell, "cont"))


def cell_width(cell):
    return max(b.right for b in shapes_of(cell, "activ"))


def row_plan(units, kind):
    device = "pmosHV" if kind == "p" else "nmosHV"
    devices, cells, offsets, ties = [], [], [], []
    axis = None
    x = 0.0
    for item in units:
        if item is AXIS:
            axis = x - UNIT_GAP / 2
            continue
        if item == TIE:
            # a column as wide as the ring's sides, with the ring's clearance to the units
            ties.append(x)
            x += RING_WIDTH + UNIT_GAP
            continue
        width, length, fingers, *_ = item
        # the PCell's w is the total over all fingers, so the finger width is multiplied out here
        cell = pcell(device, w=um(width * fingers), l=um(length), ng=str(fingers))
        devices.append(item)
        cells.append(cell)
        offsets.append(x)
        x += cell_width(cell) + UNIT_GAP
    span = x - UNIT_GAP
    return devices, cells, offsets, ties, span / 2 if axis is None else axis, span


def draw_row(units, kind, bottom):
    rail = "avdd" if kind == "p" else "vss"
    units, cells, offsets, ties, axis, span = row_plan(units, kind)
    height = max(width for width, *_ in units)
    gate_nets = sorted({gate for _, _, _, _, gate, _ in units})
    strip_nets = sorted({net for _, _, _, drain, _, source in units for net in (drain, source)})

    # vertical plan
    ring_low = bottom
    gate_tracks = {net: ring_low + RING_WIDTH + RING_MARGIN + TRACK_PITCH * index
                   for index, net in enumerate(gate_nets)}
    device_y = ring_low + RING_WIDTH + RING_MARGIN + TRACK_PITCH * len(gate_nets) + BAND_GAP + 1.2
    strip_tracks = {net: device_y + height + BAND_GAP + TRACK_PITCH * index
                    for index, net in enumerate(strip_nets)}
    ring_high = device_y + height + BAND_GAP + TRACK_PITCH * len(strip_nets) + RING_MARGIN

    # horizontal plan on the common axis
    origin = CENTRE_X - axis
    track_extent = {}

    for (*_, drain, gate, source), cell, offset in zip(units, cells, offsets):
        x = origin + offset
        place(cell, x, device_y)
        strips = shapes_of(cell, "metal1")
        gates = shapes_of(cell, "gatpoly")

        # source and drain strips up to their tracks
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            centre = x + strip.center().x
            track = strip_tracks[net]
            box("metal1", centre - 0.08, device_y + strip.top, centre + 0.08, track)
            via1_stack(centre, track)
            track_extent.setdefault(("s", net), []).append(centre)

        # gate bar under the fingers
        first = x + gates[0].left
        last = x + gates[-1].right
        for finger in gates:
            box("gatpoly", x + finger.left, device_y - 0.85, x + finger.right, device_y + finger.bottom)
        box("gatpoly", first - 0.1, device_y - 0.85, last + 0.1, device_y - 0.45)
        for finger in gates:
            square("cont", x + finger.center().x, device_y - 0.65, 0.16)
        box("metal1", first - 0.05, device_y - 0.78, last + 0.05, device_y - 0.52)
        centre = x + gates[len(gates) // 2].center().x
        track = gate_tracks[gate]
        box("metal1", centre - 0.1, device_y - 0.65, centre + 0.1, track)
        via1_stack(centre, track)
        track_extent.setdefault(("g", gate), []).append(centre)

    left = origin - 2.0
    right = origin + span + 2.0

    # tracks out to the spines
    for (side, net), xs in track_extent.items():
        y = strip_tracks[net] if side == "s" else gate_tracks[net]
        box("metal2", min(xs) - 0.2, y - TRACK_WIDTH / 2, SPINE_X[net] + 0.25, y + TRACK_WIDTH / 2)
        connect(net, SPINE_X[net], y, 2)

    # guard ring, tied to the rail where its track crosses the right side
    tap = "ntap1" if kind == "p" else "ptap1"
    outer = right - left
    inner = ring_high - ring_low - 2 * RING_WIDTH

    # The tap PCell centres its contacts along a side, and some lengths put the first one
    # under 0.18 um from the corner's contacts, so such a ring is made a little taller.
    while first_contact(pcell(tap, w=um(RING_WIDTH), l=um(inner))) < 0.1:
        ring_high += 0.1
        inner += 0.1
    place(pcell(tap, w=um(outer), l=um(RING_WIDTH)), left, ring_low)
    place(pcell(tap, w=um(outer), l=um(RING_WIDTH)), left, ring_high - RING_WIDTH)
    place(pcell(tap, w=um(RING_WIDTH), l=um(inner)), left, ring_low + RING_WIDTH)
    place(pcell(tap, w=um(RING_WIDTH), l=um(inner)), right - RING_WIDTH, ring_low + RING_WIDTH)
    for tie in ties:
        place(pcell(tap, w=um(RING_WIDTH), l=um(inner)), origin + tie, ring_low + RING_WIDTH)
        box("metal1", origin + tie + 0.08, ring_low + 0.16, origin + tie + 0.92, ring_high - 0.16)
    box("metal1", left + 0.08, ring_low + 0.16, right - 0.08, ring_low + 0.84)
    box("metal1", left + 0.08, ring_high - 0.84, right - 0.08, ring_high - 0.16)
    box("metal1", left + 0.08, ring_low + 0.16, left + 0.92, ring_high - 0.16)
    box("metal1", right - 0.92, ring_low + 0.16, right - 0.08, ring_high - 0.16)
    rail_track = strip_tracks[rail]
    via1_stack(right - RING_WIDTH / 2, rail_track)

    # pSD also covers the gate bars, so no PMOS gate has n-doped poly up to its contacts
    if kind == "p":
        box("psd", origin - 0.18, device_y - 1.0, origin + span + 0.18, device_y + height + 0.4)
    return ring_high, (left, ring_low, right, ring_high)


# spines
PORTS = ["avdd", "vss", "vref", "we", "int_out", "int_fb", "x", "cds_out",
         "rst", "rstb", "park", "parkb", "az", "azb", "ib"]
row_nets = {net for units in PMOS_ROWS + NMOS_ROWS for item in units if item not in (AXIS, TIE) for net in item[3:]}
NETS = PORTS + sorted(row_nets - set(PORTS))
SPINE_PITCH = 1.2
SPINE_WIDTH = 0.5
plans = [row_plan(units, kind) for rows, kind in ((PMOS_ROWS, "p"), (NMOS_ROWS, "n")) for units in rows]
CENTRE_X = max(axis for *_, axis, span in plans) + 4.0
SPINE_START = CENTRE_X + max(span - axis for *_, axis, span in plans) + 6.0
SPINE_X = {net: SPINE_START + SPINE_PITCH * index for index, net in enumerate(NETS)}

# transistor rows, nmos below pmos
bottom = 0.0
blocks = {}
for kind, rows in (("n", NMOS_ROWS), ("p", PMOS_ROWS)):
    extents = []
    for units in rows:
        bottom, ring = draw_row(units, kind, bottom)
        bottom += ROW_GAP
        extents.append(ring)
    blocks[kind] = (min(ring[0] for ring in extents), min(ring[1] for ring in extents),
                    max(ring[2] for ring in extents), max(ring[3] for ring in extents))
    bottom += 3.0

left, low, right, high = blocks["p"]
box("nwell", left - 1.0, low - 1.0, right + 1.0, high + 1.0)
for kind in ("n", "p"):
    left, low, right, high = blocks[kind]
    box("thickgateox", left - 0.5, low - 0.5, right + 0.5, high + 0.5)

# capacitor array
# Cint takes the outer ring of the 5 by 5 core, Cin the cross and Cf the corners of its
# centre, so the three share one centroid. A ring of dummy units surrounds the core.
CORE = ["iiiii",
        "ifcfi",
        "iccci",
        "ifcfi",
        "iiiii"]
GRID = ["d" * 7] + ["d" + line + "d" for line in CORE] + ["d" * 7]
# top and bottom plate nets; a dummy unit has both on vss, so LVS drops it
PLATES = {"i": ("we", "int_fb"), "c": ("x", "cin_left"), "f": ("x", "cds_out"), "d": ("vss", "vss")}

MIM = 18.26
PLATE_PITCH = 20.5
CHANNEL = 11.0
ROW_PITCH = MIM + 1.2 + CHANNEL
CAP_TRACK_PITCH = 1.3
array_x = SPINE_START + SPINE_PITCH * len(NETS) + 4.0
array_y = 0.0
mim = pcell("cmim", w=um(MIM), l=um(MIM))

channels = [[] for _ in range(len(GRID) + 1)]
for row, line in enumerate(GRID):
    for column, code in enumerate(line):
        upper, lower = PLATES[code]
        channels[row + 1].append((upper, "top", row, column))
        channels[row].append((lower, "bottom", row, column))

for index, members in enumerate(channels):
    nets = sorted({net for net, *_ in members}, key=NETS.index)
    base = array_y + index * ROW_PITCH + 1.5
    track_y = {net: base + CAP_TRACK_PITCH * order for order, net in enumerate(nets)}
    reach = {}
    for net, plate, row, column in members:
        origin_x = array_x + column * PLATE_PITCH + 0.6
        origin_y = array_y + row * ROW_PITCH + CHANNEL + 0.6
        y = track_y[net]
        if plate == "top":
            x = origin_x + MIM / 2 - 4.0
            box("topmetal1", x - 0.82, origin_y + MIM - 2.0, x + 0.82, y + 0.82)
            square("topvia1", x, y, 0.42)
            square("metal5", x, y, 0.62)
        else:
            x = origin_x + MIM / 2 + 4.0
            box("metal5", x - 0.5, y - 0.31, x + 0.5, origin_y)
        square("via4", x, y, 0.19)
        reach.setdefault(net, []).append(x)
    for net, xs in reach.items():
        y = track_y[net]
        box("metal4", SPINE_X[net] - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
        square("via3", SPINE_X[net], y, 0.19)
        connect(net, SPINE_X[net], y, 4)

for row, line in enumerate(GRID):
    for column, code in enumerate(line):
        place(mim, array_x + column * PLATE_PITCH + 0.6, array_y + row * ROW_PITCH + CHANNEL + 0.6)

# spines and port labels
for net in NETS:
    points = connections[net]
    x = SPINE_X[net]
    ys = [y for _, y, _ in points]
    box("metal3", x - SPINE_WIDTH / 2, min(ys) - 0.3, x + SPINE_WIDTH / 2, max(ys) + 0.3)
    for _, y, level in points:
        if level == 2:
            square("via2", x, y, 0.19)
    if net in PORTS:
        y = ys[0]
        box("metal3_pin", x - SPINE_WIDTH / 2, y - 0.3, x + SPINE_WIDTH / 2, y + 0.3)
        top.shapes(layer["metal3_pin"]).insert(db.DText(net, db.DTrans(x, y)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
