# ======================================================================
# ladder.py  drawn R-2R ladder of dibble-ladder
# ======================================================================

import re
from pathlib import Path

import pya

SCHEMATIC = Path("ip/ladder.spice")
OUTPUT    = Path("build/gds/ladder.gds")

# ---- placement ------------------------------------------------------------------
# Rows from the top, one unit per slot, slot names as in the schematic. The MSB legs 5 and 4
# each form a cross centred on the array. The switch pairs are mirrored about the centre
# column, so BUS_OUT serves the left half and BUS_DUMP the right half with mirrored straps.
# Leg 0 and the termination sit at the ends of the centre column, and a ring of dummies
# closes the array on every side.
PLACEMENT = [
    "DUM  DUM  DUM  DUM  DUM  DUM  DUM",
    "DUM  SO1  SO3  U0   SD3  SD1  DUM",
    "DUM  U2   U4   U5   U3   U1   DUM",
    "DUM  SO4  SO5  TL   SD5  SD4  DUM",
    "DUM  R1   R3   R5   R4   R2   DUM",
    "DUM  SO0  SO2  TU   SD2  SD0  DUM",
    "DUM  DUM  DUM  DUM  DUM  DUM  DUM",
]

# ---- metal2 tracks ----------------------------------------------------------------
# Tracks over the diffusion of each row, bottom up, and over its gate channel. Nets that
# share a track take disjoint pieces of it. Every bus piece has VDD or the other bus on
# both sides, so the two buses see the same neighbours.
TRACKS = [
    ["", "", "", "VDD"],
    ["A0", "N0", "VDD", "BUS_OUT BUS_DUMP", "VDD", "A3", "A1"],
    ["", "N2 N4 N3 N1", "", "VDD", "", "A2 A4 A5 A3 A1"],
    ["A4", "A5", "VDD", "BUS_OUT", "BUS_DUMP", "VDD", "AT"],
    ["N0", "N1", "VDD", "N2", "N3", "N4"],
    ["A0", "N0", "VDD", "BUS_OUT BUS_DUMP", "VDD", "A2", "AT"],
    ["", "", "", "VDD"],
]
GATE_TRACKS = [
    [],
    ["SWO1 VG SWD1", "SWO3 SWD3"],
    ["VG"],
    ["SWO4 SWD4", "SWO5 SWD5", "SWT"],
    ["VG"],
    ["SWO0 VG SWD0", "SWO2 SWD2"],
    [],
]

# ---- metal3 verticals --------------------------------------------------------------
# Net, x from the centre line (um), rows joined (0 is the top row), edge of its pin
VERTICALS = [
    ("A2",       -13.2, [2, 5],          None),
    ("N2",       -10.8, [2, 4],          None),
    ("A4",        -7.2, [2, 3],          None),
    ("N4",        -4.8, [2, 4],          None),
    ("A0",        -1.8, [1, 5],          None),
    ("A5",        -0.6, [2, 3],          None),
    ("AT",         0.6, [3, 5],          None),
    ("N0",         1.8, [1, 4, 5],       None),
    ("A3",         4.8, [1, 2],          None),
    ("N3",         7.2, [2, 4],          None),
    ("A1",        10.8, [1, 2],          None),
    ("N1",        13.2, [2, 4],          None),
    ("VG",        -1.2, [1, 2, 4, 5],    "top"),
    ("VG",         1.2, [1, 2, 4, 5],    None),
    ("VG",        -9.0, [2, 4],          None),
    ("VG",         9.0, [2, 4],          None),
    ("BUS_OUT",  -16.8, [1, 3, 5],       "bottom"),
    ("BUS_DUMP",  16.8, [1, 3, 5],       "bottom"),
    ("VDD",      -19.2, list(range(7)),  "top"),
    ("VDD",       19.2, list(range(7)),  None),
]

# Switch gate lines run from their pin on the near side straight to their unit
PIN_SIDE = {"SWO": "left", "SWT": "left", "SWD": "right"}

# ---- pitches (um) ---------------------------------------------------------------------
# N-well ties run above the rows in TAPS_ABOVE and below the last row. The two inside the
# array keep every P+ area within 20 um of a tie (LU.a).
PITCH_X     = 6.0
PITCH_Y     = 8.0
TAP_ROOM    = 2.6
TAPS_ABOVE  = [0, 2, 5]
TRACK_Y     = [0.6 + 0.75 * index for index in range(7)]
GATE_Y      = [6.36, 6.96, 7.56]
TAP_Y       = 8.2
WIRE        = 0.3
VIA_HALF    = 0.145
UNIT_W      = "12u"
UNIT_NG     = "2"

# ---- layers ---------------------------------------------------------------------------
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ladder")

GATPOLY = layout.layer(5, 0)
METAL1  = layout.layer(8, 0)
METAL2  = layout.layer(10, 0)
METAL3  = layout.layer(30, 0)
NWELL   = layout.layer(31, 0)
PINS    = {METAL2: (layout.layer(10, 2), layout.layer(10, 25)),
           METAL3: (layout.layer(30, 2), layout.layer(30, 25))}


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, top_edge))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(layer, name, x, y):
    pin, text = PINS[layer]
    top.shapes(pin).insert(pya.DBox(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))
    top.shapes(text).insert(pya.DText(name, pya.DTrans(x, y)))


# ---- kit cells ---------------------------------------------------------------------------
def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


units = {}
via12 = pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
via23 = pcell("via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)
via13 = pcell("via_stack", b_layer="Metal1", t_layer="Metal3", vn_columns=1, vn_rows=1)
polycon = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=2, vn_rows=1)


def unit(length):
    if length not in units:
        cell = pcell("pmos", w=UNIT_W, l=length, ng=UNIT_NG)
        strips = sorted(pya.Region(cell.begin_shapes_rec(METAL1)).merged().each(),
                        key=lambda polygon: polygon.bbox().left)
        poly = sorted(pya.Region(cell.begin_shapes_rec(GATPOLY)).merged().each(),
                      key=lambda polygon: polygon.bbox().left)
        width = strips[-1].bbox().right * layout.dbu + 0.07
        units[length] = (cell, width,
                         [strip.bbox().center().x * layout.dbu - width / 2 for strip in strips],
                         [finger.bbox().center().x * layout.dbu - width / 2 for finger in poly])
    return units[length]


# ---- schematic nets of every unit ----------------------------------------------------------
nets = {}
for line in SCHEMATIC.read_text().splitlines():
    words = line.split(";")[0].split()
    if len(words) > 5 and words[0].startswith("X") and words[5] == "sg13_lv_pmos":
        length = re.search(r"\bl=(\S+)", line).group(1)
        nets[words[0][1:]] = {"D": words[1], "G": words[2], "S": words[3], "l": length}

# ---- rows ----------------------------------------------------------------------------------
rows = [line.split() for line in PLACEMENT]
columns = len(rows[0])
base = [0.0] * len(rows)
for index in range(len(rows) - 2, -1, -1):
    base[index] = base[index + 1] + PITCH_Y + (TAP_ROOM if index + 1 in TAPS_ABOVE else 0)
centre_x = [(column - (columns - 1) / 2) * PITCH_X for column in range(columns)]

# Pieces of metal2 per (row, track): net -> x of every via on it
pieces = {}


def attach(row, track, net, x, via):
    pieces.setdefault((row, track), {}).setdefault(net, []).append((x, via))


def track_of(row, net, gate=False):
    table = GATE_TRACKS[row] if gate else TRACKS[row]
    return [index for index, names in enumerate(table) if net in names.split()]


# ---- units ----------------------------------------------------------------------------------
for row, names in enumerate(rows):
    y = base[row]
    for column, name in enumerate(names):
        x = centre_x[column]
        length = "2u" if name == "DUM" else nets[name]["l"]
        cell, width, strips, fingers = unit(length)
        place(cell, x - width / 2, y)

        # fingers joined above the diffusion
        box(GATPOLY, x - width / 2 + 0.34, y + 6.10, x + width / 2 - 0.34, y + 6.51)
        for finger in fingers:
            place(polycon, x + finger, y + GATE_Y[0])
        box(METAL1, x + fingers[0] - 0.3, y + GATE_Y[0] - 0.08, x + fingers[-1] + 0.3, y + GATE_Y[0] + 0.08)

        if name == "DUM":
            # Gate, source and drain are joined in metal1 so that a VDD track reaches all three.
            box(METAL1, x + strips[0] - 0.08, y + GATE_Y[0] - 0.08, x + strips[-1] + 0.08, y + GATE_Y[0] + 0.08)
            for strip in strips:
                box(METAL1, x + strip - 0.08, y + 5.9, x + strip + 0.08, y + GATE_Y[0])
                for track in track_of(row, "VDD"):
                    attach(row, track, "VDD", x + strip, via12)
            continue

        terminals = nets[name]
        for track in track_of(row, terminals["S"]):
            for strip in (strips[0], strips[-1]):
                attach(row, track, terminals["S"], x + strip, via12)
        for track in track_of(row, terminals["D"]):
            attach(row, track, terminals["D"], x + strips[1], via12)
        (gate,) = track_of(row, terminals["G"], gate=True)
        attach(row, ("gate", gate), terminals["G"], x, via12)
        if gate:
            box(METAL1, x - 0.1, y + GATE_Y[0], x + 0.1, y + GATE_Y[gate])

# ---- verticals ---------------------------------------------------------------------------------
for net, x, joined, pin in VERTICALS:
    for row in joined:
        for track in track_of(row, net):
            attach(row, track, net, x, via23)
        for track in track_of(row, net, gate=True):
            attach(row, ("gate", track), net, x, via23)

# ---- n-well ties ----------------------------------------------------------------------------------
left_edge = centre_x[0] - unit("2u")[1] / 2 - 0.5
right_edge = -left_edge
tap_bottoms = [base[row] + TAP_Y for row in TAPS_ABOVE] + [base[-1] - 2.2]
tap = pcell("ntap1", w=f"{right_edge - left_edge:.2f}u", l="1u")
for bottom in tap_bottoms:
    place(tap, left_edge, bottom)
    for net, x, joined, pin in VERTICALS:
        if net == "VDD":
            place(via13, x, bottom + 0.5)
            box(METAL2, x - 0.3, bottom + 0.35, x + 0.3, bottom + 0.65)

# ---- metal2 pieces -----------------------------------------------------------------------------------
chip_left, chip_right = left_edge - 0.5, right_edge + 0.5
spans = {}
for (row, track), found in pieces.items():
    for net, points in found.items():
        xs = [x for x, _ in points]
        left, right = min(xs) - VIA_HALF, max(xs) + VIA_HALF
        side = PIN_SIDE.get(net[:3]) if isinstance(track, tuple) else None
        if side == "left":
            left = chip_left
        elif side == "right":
            right = chip_right
        spans[row, track, net] = [left, max(right, left + 0.6)]

# Each bus piece is stretched to the mirror image of the other bus's piece in its row, so
# both buses carry the same length of strap.
for row in range(len(rows)):
    outs = [key for key in spans if key[0] == row and key[2] == "BUS_OUT"]
    dumps = [key for key in spans if key[0] == row and key[2] == "BUS_DUMP"]
    for out, dump in zip(outs, dumps):
        left = min(spans[out][0], -spans[dump][1])
        spans[out][0], spans[dump][1] = left, -left
        right = max(spans[out][1], -spans[dump][0])
        spans[out][1], spans[dump][0] = right, -right

for (row, track), found in pieces.items():
    gate = isinstance(track, tuple)
    y = base[row] + (GATE_Y[track[1]] if gate else TRACK_Y[track])
    taken = []
    for net, points in found.items():
        for x, via in points:
            place(via, x, y)
        left, right = spans[row, track, net]
        box(METAL2, left, y - WIRE / 2, right, y + WIRE / 2)
        if left == chip_left:
            label(METAL2, net, left + VIA_HALF, y)
        if right == chip_right:
            label(METAL2, net, right - VIA_HALF, y)
        taken.append((left, right, net))
    taken.sort()
    for (_, end, first), (start, _, second) in zip(taken, taken[1:]):
        assert start - end >= 0.3, f"{first} and {second} touch in row {row}, track {track}"

# ---- metal3 verticals ------------------------------------------------------------------------------------
chip_bottom = min(tap_bottoms) - 0.5
chip_top = max(tap_bottoms) + 1.5
for net, x, joined, pin in VERTICALS:
    ys = [base[row] + TRACK_Y[track] for row in joined for track in track_of(row, net)]
    ys += [base[row] + GATE_Y[track] for row in joined for track in track_of(row, net, gate=True)]
    if net == "VDD":
        ys += [bottom + 0.5 for bottom in tap_bottoms]
    bottom, top_edge = min(ys) - 0.15, max(ys) + 0.15
    if pin == "top":
        top_edge = chip_top
        label(METAL3, net, x, top_edge - VIA_HALF)
    elif pin == "bottom":
        bottom = chip_bottom
        label(METAL3, net, x, bottom + VIA_HALF)
    box(METAL3, x - WIRE / 2, bottom, x + WIRE / 2, top_edge)

# ---- one n-well over the array ------------------------------------------------------------------------------
well = pya.Region(top.begin_shapes_rec(NWELL)).bbox().to_dtype(layout.dbu)
box(NWELL, well.left, well.bottom, well.right, well.top)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"ladder: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {OUTPUT}")
