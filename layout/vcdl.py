import os

import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vcdl")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "nwell": (31, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
WIRE = 0.3
SIGNAL = 0.2


# drawing primitives
def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, x1, y1, x2, y2, width=WIRE):
    # ends reach 0.15 past the last point, enough for a via's end enclosure at any width
    side, end = width / 2, 0.15
    if y1 == y2:
        rect(name, min(x1, x2) - end, y1 - side, max(x1, x2) + end, y1 + side)
    else:
        rect(name, x1 - side, min(y1, y2) - end, x1 + side, max(y1, y2) + end)


def via(x, y, low, high):
    # cuts from metal low to metal high; landing pads on the metals in between
    for level in range(low, high):
        rect(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if low == 1:
        rect("m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    for level in range(max(low + 1, 2), high):
        rect(f"m{level}", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def label(name, text, x, y):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))
    return cell


class Row:
    """One PCell of ng fingers, with the x of its strips and gates from the left."""

    def __init__(self, kind, x, y, finger, length, ng):
        pcell(kind, x, y, w=f"{finger * ng:g}u", l=f"{length:g}u", ng=ng)
        pitch = length + 0.38
        self.strips = [x + 0.15 + pitch * i for i in range(ng + 1)]
        self.gates = [x + 0.15 + pitch * (i + 0.5) for i in range(ng)]
        self.length, self.bottom, self.top = length, y, y + finger
        self.left, self.right = x, x + 0.3 + pitch * ng

    def bar(self, indices, y, extra=()):
        # a Metal2 bar across strips, with a via on each one named
        xs = [self.strips[i] for i in indices]
        for x in xs:
            via(x, y, 1, 2)
        wire("m2", min(xs + list(extra)), y, max(xs + list(extra)), y)

    def gate(self, indices, x, side=1):
        # poly bar over the gates' ends and one contact at x; returns the contact's height
        edge = self.top if side > 0 else self.bottom
        y = edge + side * 0.36
        half = self.length / 2
        xs = [self.gates[i] for i in indices]
        pad = max(0.15, half)
        rect("poly", min(min(xs) - half, x - pad), edge + side * 0.18, max(max(xs) + half, x + pad), edge + side * 0.51)
        rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        rect("m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        return y


# heights of the rows, channels and rails
Y_TAIL = 1.8
Y_TAIL_UPPER = Y_TAIL + 6.72
Y_VBN = Y_TAIL_UPPER + 7.3
Y_PAIR = Y_VBN + 1.5
TRACKS = [Y_PAIR + 6.0 + 0.6 * level + 0.6 * (level > 1) for level in range(4)]
Y_LOAD = Y_PAIR + 8.6
Y_VBP = Y_LOAD + 4.8
Y_NTAP = Y_LOAD + 6.2
PITCH = 7.0
INPUT_RISER = 1.9
CELLS = 6
LEFT, RIGHT = -1.0, PITCH * CELLS + 1.0


def delay_cell(x0, inputs, outputs):
    """inputs and outputs: the track heights met on the left and on the right."""
    center = x0 + PITCH / 2

    # tail in two rows of four fingers facing one gate bar, dummies at the ends tied to VSS
    lower = Row("nmos", center - 2.49, Y_TAIL, 6, 0.4, 6)
    upper = Row("nmos", center - 2.49, Y_TAIL_UPPER, 6, 0.4, 6)
    for index in (0, 1, 3, 5, 6):
        rect("m1", lower.strips[index] - 0.08, 0.4, lower.strips[index] + 0.08, Y_TAIL)
    for gate, first in ((0, 0), (5, 5)):
        lower.gate([gate], lower.gates[gate], side=-1)
        rect("m1", lower.strips[first] - 0.08, 0.4, lower.strips[first + 1] + 0.08, Y_TAIL)
        y = upper.gate([gate], upper.gates[gate])
        rect("m1", upper.strips[first] - 0.08, upper.top, upper.strips[first + 1] + 0.08, y + 0.155)
    upper.bar([0, 1, 3, 5, 6], upper.top - 0.5, extra=(x0, x0 + PITCH))
    y = lower.gate(range(1, 5), center)
    rect("poly", lower.gates[1] - 0.2, lower.top + 0.5, lower.gates[4] + 0.2, upper.bottom - 0.17)
    lower.bar([2, 4], lower.top - 0.5)
    upper.bar([2, 4], upper.bottom + 0.5)
    via(center, y, 1, 3)
    wire("m3", center, y, center, Y_VBN)
    via(center, Y_VBN, 3, 4)

    # input pair AABB, dummies at both ends tied to TAIL
    pair = Row("nmos", center - 2.19, Y_PAIR, 5, 0.3, 6)
    pair.bar([0, 1, 3, 5, 6], Y_PAIR + 0.5)
    for gate, first in ((0, 0), (5, 5)):
        pair.gate([gate], pair.gates[gate], side=-1)
        rect("m1", pair.strips[first] - 0.08, Y_PAIR - 0.515, pair.strips[first + 1] + 0.08, Y_PAIR)
    for x in (center - 0.78, center + 0.78):
        for y in (lower.top - 0.5, upper.bottom + 0.5, Y_PAIR + 0.5):
            via(x, y, 2, 3)
        wire("m3", x, lower.top - 0.5, x, Y_PAIR + 0.5)
    # inputs rise outside the output risers, so the two phases are not side by side
    for indices, x, track, sign in (([1, 2], center - 1.2, inputs[0], -1), ([3, 4], center + 1.2, inputs[1], 1)):
        y = pair.gate(indices, x)
        via(x, y, 1, 2)
        riser = center + sign * INPUT_RISER
        wire("m2", x, y, riser, y)
        via(riser, y, 2, 3)
        wire("m3", riser, y, riser, track, SIGNAL)
        via(riser, track, 2, 3)

    # symmetric loads, dummies at both ends tied to VDD
    load = Row("pmos", center - 2.7, Y_LOAD, 3, 0.13, 10)
    load.bar([0, 1, 3, 5, 7, 9, 10], Y_LOAD + 1.7, extra=(x0, x0 + PITCH + 0.65))
    for indices, diode, x, track in (([2, 4], [2, 3], center - 0.68, outputs[0]),
                                     ([6, 8], [6, 7], center + 0.68, outputs[1])):
        load.bar(indices, Y_LOAD + 0.5)
        via(x, Y_PAIR + 4.5, 1, 3)
        y = load.gate(diode, x)
        via(x, y, 1, 3)
        wire("m3", x, Y_PAIR + 4.5, x, y, SIGNAL)
        via(x, Y_LOAD + 0.5, 2, 3)
        via(x, track, 2, 3)
    for indices, x in (([1], load.gates[1]), ([4, 5], center), ([8], load.gates[8])):
        y = load.gate(indices, x)
        via(x, y, 1, 3)
        wire("m3", x, y, x, Y_VBP)
        via(x, Y_VBP, 3, 4)
    for gate, strip in ((0, 0), (9, 10)):
        y = load.gate([gate], load.gates[gate])
        x = load.strips[strip]
        rect("m1", x - 0.08, Y_LOAD + 2.9, x + 0.08, y + 0.155)
        rect("m1", x, y - 0.155, load.gates[gate], y + 0.155)


# the line: every other cell is mirrored, so each output runs about one pitch to the next input;
# the shorter track of each pair is lengthened to match, and a pair's tracks are one level apart
levels = [(TRACKS[0], TRACKS[2]), (TRACKS[1], TRACKS[3])]
height, reach_x = {"N0": levels[1][0], "P0": levels[1][1]}, {}
for index in range(CELLS):
    x0 = index * PITCH
    center = x0 + PITCH / 2
    inputs = (f"N{index}", f"P{index}")
    outputs = (f"N{index + 1}", f"P{index + 1}")
    height.update(zip(outputs, levels[index % 2]))
    sides = [(inputs[1], inputs[0]), outputs] if index % 2 == 0 else [inputs, (outputs[1], outputs[0])]
    for (left, right), offset in zip(sides, (INPUT_RISER, 0.68)):
        reach_x.setdefault(left, []).append(center - offset)
        reach_x.setdefault(right, []).append(center + offset)
    delay_cell(x0, *[(height[left], height[right]) for left, right in sides])
for name in ("N0", "P0"):
    reach_x[name].append(LEFT)
for name in (f"N{CELLS}", f"P{CELLS}"):
    reach_x[name].append(RIGHT)
for stage in range(CELLS + 1):
    pair = (f"N{stage}", f"P{stage}")
    length = max(max(reach_x[name]) - min(reach_x[name]) for name in pair)
    for name in pair:
        start = min(reach_x[name]) if stage == 0 else max(reach_x[name]) - length
        wire("m2", start, height[name], start + length, height[name], SIGNAL)
for name, port in (("N0", "INN"), ("P0", "INP"), (f"N{CELLS}", "OUTN"), (f"P{CELLS}", "OUTP")):
    label("m2", port, LEFT if name.endswith("0") else RIGHT, height[name])


# replica bias beside the line: nmos below a shared channel, pmos above it facing down
Y_BIAS_TOP = Y_NTAP - 1.2
BIAS_NETS = ["VBN", "SOURCE", "NTAIL", "NREF", "PREF", "PLEFT", "PRIGHT", "NFOLD", "NLEFT",
             "NRIGHT", "PFOLD", "PTAIL", "REPLICA", "VDD", "VBP"]
track = {net: 9.0 + 0.6 * index for index, net in enumerate(BIAS_NETS)}
NMOS = [  # name, source, drain, gate, finger, length, fingers; a pair: source, (drain, gate) twice
    ("M23 M24", "NTAIL", ("NLEFT", "VBP"), ("NRIGHT", "REPLICA"), 4, 0.25),
    ("M22", "VSS", "NTAIL", "NREF", 2, 1, 6), ("M10", "VSS", "NREF", "NREF", 2, 1, 1),
    ("M11", "VSS", "PREF", "NREF", 2, 1, 1), ("M16", "VSS", "PLEFT", "PLEFT", 3, 0.5, 2),
    ("M17", "VSS", "PFOLD", "PLEFT", 3, 0.5, 2), ("M20", "VSS", "PRIGHT", "PRIGHT", 3, 0.5, 2),
    ("M21", "VSS", "VBN", "PRIGHT", 3, 0.5, 4), ("M27", "VSS", "NFOLD", "NFOLD", 3, 0.5, 2),
    ("M28", "VSS", "VBN", "NFOLD", 3, 0.5, 4), ("M3", "SOURCE", "REPLICA", "VDD", 5, 0.3, 1),
    ("M4", "VSS", "SOURCE", "VBN", 6, 0.4, 4),
]
PMOS = [
    ("M14 M15", "PTAIL", ("PLEFT", "VBP"), ("PRIGHT", "REPLICA"), 4, 0.25),
    ("M13", "VDD", "PTAIL", "PREF", 4, 1, 6), ("M12", "VDD", "PREF", "PREF", 4, 1, 1),
    ("M18", "VDD", "PFOLD", "PFOLD", 6, 0.5, 2), ("M19", "VDD", "VBN", "PFOLD", 6, 0.5, 4),
    ("M25", "VDD", "NLEFT", "NLEFT", 6, 0.5, 2), ("M26", "VDD", "NFOLD", "NLEFT", 6, 0.5, 2),
    ("M29", "VDD", "NRIGHT", "NRIGHT", 6, 0.5, 2), ("M30", "VDD", "VBN", "NRIGHT", 6, 0.5, 4),
    ("M1", "VDD", "REPLICA", "REPLICA", 3, 0.13, 1), ("M2", "VDD", "REPLICA", "VBP", 3, 0.13, 1),
]
reach = {net: [] for net in BIAS_NETS}


def vertical(x, y, net):
    wire("m3", x, y, x, track[net])
    via(x, y, 2, 3)
    via(x, track[net], 2, 3)
    reach[net].append(x)


def bias_device(x, side, source, drain, gate, finger, length, ng, draw):
    """One device, its gate contact on the left; returns its risers into the channel and its right edge."""
    left, pitch = x + 0.85, length + 0.38
    first, second = left + 0.15, left + 0.15 + pitch
    rail = "VSS" if side > 0 else "VDD"
    risers = [(left - 0.55, gate), (second, drain)] + ([(first, source)] if source != rail else [])
    right = left + 0.3 + pitch * ng
    if draw:
        row = Row("nmos" if side > 0 else "pmos", left, Y_TAIL if side > 0 else Y_BIAS_TOP - finger, finger, length, ng)
        near = row.top - 0.5 if side > 0 else row.bottom + 0.5
        far = row.bottom + 0.5 if side > 0 else row.top - 0.5
        sources, drains = list(range(0, ng + 1, 2)), list(range(1, ng + 1, 2))
        if source == rail:
            end = 0.4 if side > 0 else Y_NTAP + 0.5
            for index in sources:
                rect("m1", row.strips[index] - 0.08, end, row.strips[index] + 0.08, row.bottom if side > 0 else row.top)
        else:
            row.bar(sources, far, extra=(first + 0.2,))
            vertical(first, far, source)
        row.bar(drains, near, extra=(second + 0.2,))
        vertical(second, near, drain)
        y = row.gate(range(ng), left - 0.55, side)
        via(left - 0.55, y, 1, 3)
        vertical(left - 0.55, y, gate)
    return risers, right


def bias_pair(x, side, source, first, second, finger, length, draw):
    """A matched pair AABB with dummies at both ends tied to the source; gates rise outside the source risers."""
    left, pitch = x + 1.45, length + 0.38
    strips = [left + 0.15 + pitch * index for index in range(7)]
    right = left + 0.3 + 6 * pitch
    risers = [(left - 1.15, first[1]), (left - 0.55, source), (strips[2], first[0]),
              (strips[4], second[0]), (right + 0.55, source), (right + 1.15, second[1])]
    if draw:
        row = Row("nmos" if side > 0 else "pmos", left, Y_TAIL if side > 0 else Y_BIAS_TOP - finger, finger, length, 6)
        near = row.top - 0.5 if side > 0 else row.bottom + 0.5
        far = row.bottom + 0.5 if side > 0 else row.top - 0.5
        edge = row.bottom if side > 0 else row.top
        for gate, strip in ((0, 0), (5, 5)):
            row.gate([gate], row.gates[gate], -side)
            rect("m1", strips[strip] - 0.08, edge, strips[strip + 1] + 0.08, edge - side * 0.515)
        row.bar([0, 1, 3, 5, 6], far, extra=(left - 0.55, right + 0.55))
        for at in (left - 0.55, right + 0.55):
            vertical(at, far, source)
        for strip, (drain, gate), contact, riser in (
                (2, first, row.gates[0] + length / 2 + 0.33, left - 1.15),
                (4, second, row.gates[5] - length / 2 - 0.33, right + 1.15)):
            via(strips[strip], near, 1, 3)
            vertical(strips[strip], near, drain)
            y = row.gate([1, 2] if strip == 2 else [3, 4], contact, side)
            via(contact, y, 1, 2)
            wire("m2", contact, y, riser, y)
            vertical(riser, y, gate)
    return risers, right + 1.3


def place(x, side, entry, draw=False):
    name, *values = entry
    return (bias_pair if " " in name else bias_device)(x, side, *values, draw)


BIAS_LEFT = RIGHT + 2.5
x = BIAS_LEFT
taken = []
for entry in NMOS:
    risers, right = place(x, 1, entry, draw=True)
    taken += [(at, track[net]) for at, net in risers]
    x = right + 0.6
nmos_end = x

# each pmos moves right until none of its drops meets an nmos riser in the channel
x = BIAS_LEFT
for entry in PMOS:
    while True:
        drops = [(at, track[net]) for at, net in place(x, -1, entry)[0]]
        if all(abs(at - other) >= 0.6 or height < low - 0.5 for at, low in drops for other, height in taken):
            break
        x += 0.05
    x = place(x, -1, entry, draw=True)[1] + 0.6
bias_end = max(x, nmos_end)

# control buses dropped onto the bias channel in one column, with VSS beside them on Metal3 and above on Metal4
DROP = BIAS_LEFT - 1.5
for net, bus in (("VBN", Y_VBN), ("VBP", Y_VBP)):
    wire("m4", RIGHT, bus, DROP, bus)
    via(DROP, bus, 3, 4)
    wire("m3", DROP, bus, DROP, track[net])
    via(DROP, track[net], 2, 3)
    reach[net].append(DROP)
    wire("m4", DROP, track[net], DROP, bus - 0.6)
for x in (DROP - 0.6, DROP + 0.6):
    wire("m3", x, track["VBN"], x, Y_VBP + 0.6)
    for shield in (Y_VBN - 0.6, Y_VBN + 0.6, Y_VBP - 0.6, Y_VBP + 0.6):
        via(x, shield, 3, 4)
END = bias_end + 1.0

# the 110 um resistor as two straight halves in series, so each simulates at its drawn length
Y_RESISTOR = Y_NTAP + 2.2
Y_UPPER_HALF = Y_RESISTOR + 1.6
pcell("rppd", END, Y_RESISTOR, rotation=1, w="0.5u", l="55u", b="0")
pcell("rppd", END - 1.0, Y_UPPER_HALF, rotation=1, w="0.5u", l="55u", b="0")
rect("m1", END + 0.13, Y_NTAP + 0.5, END + 0.43, Y_RESISTOR + 0.48)
middle = Y_RESISTOR + 1.05
rect("m1", END - 55.43, Y_RESISTOR + 0.02, END - 55.13, middle + 0.15)
rect("m1", END - 56.43, middle - 0.15, END - 55.13, middle + 0.15)
rect("m1", END - 56.43, middle - 0.15, END - 56.13, Y_UPPER_HALF + 0.48)
via(END - 0.72, Y_UPPER_HALF + 0.25, 1, 3)
wire("m3", END - 0.72, Y_UPPER_HALF + 0.25, END - 0.72, track["NREF"])
via(END - 0.72, track["NREF"], 2, 3)
reach["NREF"].append(END - 0.72)
wire("m3", END + 0.3, track["VDD"], END + 0.3, Y_NTAP + 0.5)
via(END + 0.3, track["VDD"], 2, 3)
via(END + 0.3, Y_NTAP + 0.5, 1, 3)
reach["VDD"].append(END + 0.3)
for net, xs in reach.items():
    wire("m2", min(xs), track[net], max(xs), track[net])

# supplies and shields
EDGE = END + 1.0
pcell("ptap1", LEFT, 0, w=f"{EDGE - LEFT:g}u", l="0.78u")
pcell("ntap1", LEFT, Y_NTAP, w=f"{EDGE - LEFT:g}u", l="1u")
# a substrate tie up each gap between cells, so no part of the line's N+ active lies more than 20 um
# from a tie (the kit's latch-up rule LU.b); the rail alone would leave the pairs' tops 21.5 um away
Y_TIE_TOP = Y_PAIR + 5.5  # 0.5 um past the pairs' tops
for index in range(CELLS + 1):
    x = index * PITCH
    # 0.6 um wide: one contact column, 0.7 um from the tails' active on either side of the 2 um gap
    pcell("ptap1", x - 0.3, 0.78, w="0.6u", l=f"{Y_TIE_TOP - 0.78:g}u")
    # the tie's own Metal1 (0.16 um, as the PCell draws it) joined to the rail's
    rect("m1", x - 0.08, 0.39, x + 0.08, 1.2)
rect("nwell", LEFT - 0.3, Y_LOAD - 0.31, RIGHT + 0.3, Y_NTAP + 1.0)
rect("nwell", RIGHT + 0.3, Y_BIAS_TOP - 6.31, EDGE + 0.3, Y_NTAP + 1.0)
label("m1", "VSS", LEFT + 0.5, 0.39)
label("m1", "VDD", LEFT + 0.5, Y_NTAP + 0.5)
for bus, name in ((Y_VBN, "VBN"), (Y_VBP, "VBP")):
    wire("m4", LEFT, bus, RIGHT, bus)
    label("m4", name, LEFT, bus)
    for shield in (bus - 0.6, bus + 0.6):
        wire("m4", LEFT, shield, BIAS_LEFT - 0.6, shield)
    rect("m5", LEFT - 0.15, bus - 0.75, BIAS_LEFT - 0.45, bus + 0.75)
for index in range(CELLS + 1):
    x = index * PITCH
    via(x, 0.39, 1, 3)
    via(x, Y_TAIL_UPPER + 5.5, 2, 3)
    wire("m3", x, 0.39, x, Y_VBP + 0.6)
    for bus in (Y_VBN, Y_VBP):
        for shield in (bus - 0.6, bus + 0.6):
            via(x, shield, 3, 4)
            via(x + 0.6, shield, 4, 5)
    x += 0.65
    via(x, Y_LOAD + 1.7, 2, 3)
    wire("m3", x, Y_LOAD + 1.7, x, Y_NTAP + 0.5)
    via(x, Y_NTAP + 0.5, 1, 3)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/vcdl.gds")
