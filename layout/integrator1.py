import os
import sys
from collections import defaultdict

PDK_PYTHON = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PDK_PYTHON, PDK_PYTHON + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib

sg13g2_pycell_lib.PyCellLib()

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = db.Layout()
layout.dbu = 0.001
core = layout.create_cell("integrator1")
shapes = defaultdict(list)  # net: [(layer, box)]


# DRAWING HELPERS
def box(layer, x1, y1, x2, y2, net=None):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    core.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    if net:
        shapes[net].append((layer, shape))
    return shape


def wire(layer, x1, y1, x2, y2, net, width=0.3):
    """A straight wire between two centre points, with half a width of extension at each end."""
    half = width / 2
    return box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)


def via(lower, x, y, net, pad=(0.4, 0.4)):
    """One via from METALS[lower] to the metal above it, with pads on both."""
    size, upper = (0.42, (1.7, 1.7)) if lower == 4 else (0.19, pad)
    pad = (0.62, 0.62) if lower == 4 else pad
    box(VIAS[lower], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box(METALS[lower], x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2, net)
    box(METALS[lower + 1], x - upper[0] / 2, y - upper[1] / 2, x + upper[0] / 2, y + upper[1] / 2, net)


def stack(x, y, lower, upper, net, pad=(0.4, 0.4)):
    for level in range(lower, upper):
        via(level, x, y, net, pad)


def instance(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def label(net, layer, x, y, pin=False):
    number = LAYERS[layer][0]
    core.shapes(layout.layer(number, 25)).insert(db.DText(net, x, y))
    if pin:
        for kind, shape in shapes[net]:
            if kind == layer and shape.contains(db.DPoint(x, y)):
                core.shapes(layout.layer(number, 2)).insert(shape)
                return
        raise ValueError(f"no {layer} of {net} under its pin at {x}, {y}")


# TRANSISTORS
class Transistor:
    """A kit PCell with its active area's lower-left corner at (x, y) and its fingers joined.

    The gates share a poly bar below the active area (above it with gate_top) and an M2 track
    along it at gate_y. Sources and drains go to M2 tracks at source_y and drain_y, and a
    track outside the active area is reached by extending the columns away from the bar.
    """

    def __init__(self, kind, w, l, ng, x, y, drain, gate, source, drain_y=None, source_y=None, gate_top=False):
        self.y = y
        self.top = y + round(w / ng, 3)
        pitch = l + 0.38
        instance(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        self.columns = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.gates = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]
        self.nets = {"D": drain, "G": gate, "S": source}
        self.track_y = {}

        # Gate bar
        side = 1 if gate_top else -1
        edge = self.top + 0.18 if gate_top else y - 0.18
        far = edge + side * 0.36
        self.gate_y = edge + side * 0.20
        box("GatPoly", self.gates[0] - l / 2 - 0.1, edge, self.gates[-1] + l / 2 + 0.1, far)
        for xc in self.gates:
            box("Cont", xc - 0.08, self.gate_y - 0.08, xc + 0.08, self.gate_y + 0.08)
            box("Via1", xc - 0.095, self.gate_y - 0.095, xc + 0.095, self.gate_y + 0.095)
        box("Metal1", self.gates[0] - 0.2, self.gate_y - 0.13, self.gates[-1] + 0.2, self.gate_y + 0.13, gate)
        box("Metal2", self.gates[0] - 0.25, self.gate_y - 0.15, self.gates[-1] + 0.25, self.gate_y + 0.15, gate)

        # Source and drain tracks
        for role, track in (("S", source_y), ("D", drain_y)):
            if track is not None:
                self.track(role, track)

    def track(self, role, y):
        net = self.nets[role]
        columns = self.columns[0 if role == "S" else 1::2]
        self.track_y[role] = y
        for xc in columns:
            low, high = min(y - 0.145, self.y), max(y + 0.145, self.top)
            box("Metal1", xc - 0.08, low, xc + 0.08, high, net)
            box("Metal1", xc - 0.105, y - 0.145, xc + 0.105, y + 0.145, net)
            box("Via1", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
        box("Metal2", columns[0] - 0.15, y - 0.15, columns[-1] + 0.15, y + 0.15, net)


def riser(net, x, y1, y2, taps=(), pin=False, pad=(0.4, 0.4)):
    """A Metal3 wire from y1 to y2, with a via to Metal2 at each tap and at each end but a pin's."""
    wire("Metal3", x, y1, x, y2, net)
    for y in {y1, *taps} if pin else {y1, y2, *taps}:
        via(1, x, y, net, pad)


def resistor(w, l, x, y, b=0):
    """An rppd with its body's lower-left corner at (x, y); returns the centres of its two heads.

    With an odd number of bends both heads are at the bottom, the second one 20 nm lower.
    """
    instance("rppd", {"w": f"{w}u", "l": f"{l}u", "b": b}, x, y)
    if b % 2:
        return (x + w / 2, y - 0.28), (x + (b + 1) * w + b * 0.18 - w / 2, y - 0.30)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def head(point, net, to_y=None, width=0.46):
    """Reach a resistor head from Metal2 at to_y, extending the head's Metal1 where needed."""
    x, y = point
    to_y = y if to_y is None else to_y
    box("Metal1", x - width / 2, min(y, to_y) - 0.15, x + width / 2, max(y, to_y) + 0.15, net)
    via(0, x, to_y, net)


def capacitor(side, x, y):
    instance("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)


# DAC1
# Sources in a common-centroid row of halves, D 0 1 2 3 4 5 6 6 5 4 3 2 1 0 D, each switch
# above its half. A half's drain column runs straight up into its switch's source column.
# The halves grow downwards from the switch row, so the rows above keep their places.
HALF_W, HALF_L, SWITCH_W = 14.0, 8.0, 2.0
DAC_PITCH = HALF_L + 1.68
DAC_X = -(16 * DAC_PITCH - 1.0) / 2
SWITCH_Y = 12.3
DAC_Y = SWITCH_Y - HALF_W - 5.4
DAC_TAP_Y = DAC_Y - 2.5
DAC_VG_Y = SWITCH_Y - 0.5
PIN_Y = DAC_TAP_Y - 3.0
UPPER_TAP_Y = 15.1


def tail_y(cell):
    return DAC_Y + HALF_W + 0.7 + 0.6 * cell


# A second tap row above the switches, because the taller halves put the switches and the
# trim switches more than 20 um from the lower row (latch-up rule LU.b)
instance("ptap1", {"w": f"{16 * DAC_PITCH}u", "l": "1u"}, DAC_X - 0.5, DAC_TAP_Y)
instance("ptap1", {"w": f"{16 * DAC_PITCH}u", "l": "1u"}, DAC_X - 0.5, UPPER_TAP_Y)
dac_cells = [None, 0, 1, 2, 3, 4, 5, 6, 6, 5, 4, 3, 2, 1, 0, None]
for position, cell in enumerate(dac_cells):
    x = DAC_X + position * DAC_PITCH
    dummy = cell is None
    drain = "AVSS" if dummy else f"tail{cell}"
    half = Transistor("nmos", HALF_W, HALF_L, 1, x, DAC_Y, drain, "AVSS" if dummy else "VBD", "AVSS")
    for xc in half.columns if dummy else half.columns[:1]:
        box("Metal1", xc - 0.08, DAC_TAP_Y + 0.5, xc + 0.08, DAC_Y, "AVSS")
    if dummy:
        wire("Metal1", half.gates[0], half.gate_y, half.gates[0], DAC_TAP_Y + 0.5, "AVSS", width=0.2)
        continue

    # Switch pair
    left = position < 8
    gate = f"SELQ{cell}" if left else f"SELQB{cell}"
    switch = Transistor("nmos", SWITCH_W, 0.13, 1, half.columns[1] - 0.15, SWITCH_Y, "vgp" if left else "vgn", gate, drain,
                        drain_y=DAC_VG_Y, gate_top=True)
    stem = half.columns[1]
    box("Metal1", stem - 0.08, half.top, stem + 0.08, SWITCH_Y, drain)
    box("Metal1", stem - 0.105, tail_y(cell) - 0.145, stem + 0.105, tail_y(cell) + 0.145, drain)
    box("Via1", stem - 0.095, tail_y(cell) - 0.095, stem + 0.095, tail_y(cell) + 0.095)
    riser(gate, switch.gates[0], switch.gate_y, PIN_Y, pin=True, pad=(0.3, 0.5))

for cell in range(7):
    a = DAC_X + (cell + 1) * DAC_PITCH + HALF_L + 0.53
    b = DAC_X + (14 - cell) * DAC_PITCH + HALF_L + 0.53
    wire("Metal2", a, tail_y(cell), b, tail_y(cell), f"tail{cell}")
wire("Metal2", DAC_X + DAC_PITCH + HALF_L / 2 + 0.34, DAC_Y - 0.38, DAC_X + 14 * DAC_PITCH + HALF_L / 2 + 0.34, DAC_Y - 0.38, "VBD")
wire("Metal2", DAC_X + DAC_PITCH + HALF_L + 1.04, DAC_VG_Y, DAC_X + 7 * DAC_PITCH + HALF_L + 1.04, DAC_VG_Y, "vgp")
wire("Metal2", DAC_X + 8 * DAC_PITCH + HALF_L + 1.04, DAC_VG_Y, DAC_X + 14 * DAC_PITCH + HALF_L + 1.04, DAC_VG_Y, "vgn")
riser("VBD", -5.0, DAC_Y - 0.38, PIN_Y, pin=True)


# RIN AND LIFT STRIPS
# One row D Lp Ln Lp Ln Rp Rn Ln Lp Ln Lp D. Each lift resistor is four strips in series,
# joined by Metal2 across the row, and both of its ends are at the top.
RES_Y, LIFT_L, RIN_L = 20.0, 35.375, 30.87
strips = []
x = -9.0
for kind in ["D", "Lp", "Ln", "Lp", "Ln", "Rp", "Rn", "Ln", "Lp", "Ln", "Lp", "D"]:
    width = 1.0 if kind[0] == "R" else 0.5
    length = RIN_L if kind[0] == "R" else LIFT_L
    strips.append(resistor(width, length, x, RES_Y + LIFT_L - length))
    x += width + 1.0
top_y = strips[0][1][1]
bottom_y = strips[0][0][1]
row_y = {"T1": top_y + 0.8, "T2": top_y + 1.5, "T3": top_y + 2.2, "T4": top_y + 2.9,
         "B1": bottom_y - 0.8, "B2": bottom_y - 1.5}
links = [  # (strip, end, net, row)
    (3, 1, "liftp1", "T1"), (8, 1, "liftp1", "T1"), (4, 1, "liftn1", "T2"), (7, 1, "liftn1", "T2"),
    (3, 0, "liftp2", "B1"), (1, 0, "liftp2", "B1"), (7, 0, "liftn2", "B1"), (9, 0, "liftn2", "B1"),
    (2, 0, "liftn0", "B2"), (4, 0, "liftn0", "B2"), (10, 0, "liftp0", "B2"), (8, 0, "liftp0", "B2"),
    (1, 1, "vgp", "T3"), (5, 1, "vgp", "T3"), (6, 1, "vgn", "T3"), (9, 1, "vgn", "T3"),
    (2, 1, "AVDD", "T4"), (10, 1, "AVDD", "T4"),
]
ends = defaultdict(list)
for strip, end, net, row in links:
    width = 0.96 if strip in (5, 6) else 0.46
    head(strips[strip][end], net, row_y[row], width)
    ends[net, row].append(strips[strip][end][0])
for (net, row), xs in ends.items():
    wire("Metal2", min(xs), row_y[row], max(xs), row_y[row], net)
wire("Metal2", -11.0, row_y["T3"], strips[5][1][0], row_y["T3"], "vgp")
wire("Metal2", strips[6][1][0], row_y["T3"], 11.0, row_y["T3"], "vgn")

# Dummies and Rin's outer ends
for strip in (0, 11):
    for end in (0, 1):
        head(strips[strip][end], "AVSS")
for strip, net in ((5, "INP"), (6, "INN")):
    head(strips[strip][0], net, width=0.96)
    riser(net, strips[strip][0][0], strips[strip][0][1], PIN_Y, pin=True)


# C1 ARRAYS
# Mirrored about x = 0: the fixed squares next to the centre, the binary units outside them
# and their switches below. Every top plate is OUTP (OUTN) and is joined on TopMetal1.
C_Y, TRIM_SWITCH_Y = 26.5, 17.0
TRIM_Y = {0: 14.6, 1: 15.3, 2: 16.0}
FIXED, UNIT = 22.26, 11.745


def at(side, offset, width=0.0):
    """The left edge of a shape that spans [offset, offset + width] outward from the centre."""
    return side * offset - (width if side < 0 else 0.0)


for side, vg, out, suffix in ((-1, "vgp", "OUTP", "p"), (1, "vgn", "OUTN", "n")):
    for column in (0, 1):
        for row in (0, 1):
            capacitor(FIXED, at(side, 12 + column * (FIXED + 1.2), FIXED), C_Y + row * (FIXED + 1.2))
    for row in range(4):
        capacitor(UNIT, at(side, 59.72, UNIT), C_Y + row * (UNIT + 1.2))
    for y in (C_Y, C_Y + UNIT + 1.2, C_Y + 2 * UNIT + 3.2):
        capacitor(UNIT, at(side, 73.465, UNIT), y)

    # Top plates
    box("TopMetal1", side * 12.42, C_Y + 0.42, side * 57.3, C_Y + 2 * FIXED + 0.78, out)
    box("TopMetal1", side * 59.92, C_Y + 0.2, side * 71.265, C_Y + 4 * UNIT + 3.4, out)
    box("TopMetal1", side * 73.665, C_Y + 0.2, side * 85.01, C_Y + 3 * UNIT + 3.0, out)
    box("TopMetal1", side * 56, C_Y + 1, side * 74.465, C_Y + 10, out)

    # Trim switches
    switches = {}
    for bit, offset, width, drain_y in ((0, 76.5, 2, 18.5), (1, 80.0, 4, 20.5), (2, 66.0, 8, 24.5)):
        switch = Transistor("nmos", width, 0.13, 1, side * offset - 0.405, TRIM_SWITCH_Y, f"bot{bit}{suffix}", f"TRIM{bit}", vg,
                            drain_y=drain_y, source_y=TRIM_SWITCH_Y + 0.5)
        riser(f"TRIM{bit}", switch.gates[0], switch.gate_y, TRIM_Y[bit])
        via(2, switch.gates[0], TRIM_Y[bit], f"TRIM{bit}")
        switches[bit] = switch
    wire("Metal2", side * 80.3, TRIM_SWITCH_Y + 0.5, side * 56.5, TRIM_SWITCH_Y + 0.5, vg)

    # Bottom plates
    stack(side * 56.5, TRIM_SWITCH_Y + 0.5, 1, 4, vg)
    box("Metal5", side * 56.0, TRIM_SWITCH_Y, side * 57.0, C_Y, vg)
    box("Metal5", side * 11.4, 44.5, side * 10.7, 45.5, vg)
    stack(side * 11.0, 45.0, 2, 4, vg)
    for bit in (1, 2):
        xd = switches[bit].columns[1]
        stack(xd, switches[bit].track_y["D"], 1, 4, f"bot{bit}{suffix}")
        box("Metal5", xd - 0.3, switches[bit].track_y["D"] - 0.2, xd + 0.3, C_Y, f"bot{bit}{suffix}")
    xd = switches[0].columns[1]
    stack(xd, 18.5, 1, 3, f"bot0{suffix}")
    wire("Metal4", xd, 18.5, side * 87.5, 18.5, f"bot0{suffix}")
    wire("Metal4", side * 87.5, 18.5, side * 87.5, C_Y + 2 * UNIT + 8.0, f"bot0{suffix}")
    via(3, side * 87.5, C_Y + 2 * UNIT + 8.0, f"bot0{suffix}")
    box("Metal5", side * 85.5, C_Y + 2 * UNIT + 7.2, side * 87.8, C_Y + 2 * UNIT + 8.8, f"bot0{suffix}")

    # OUTP and OUTN to the op-amp row above
    box("TopMetal1", side * 56, C_Y + 40, side * 58, 143.0, out)

for bit, y in TRIM_Y.items():
    wire("Metal4", -92.0, y, 92.0, y, f"TRIM{bit}")


# OP-AMP ROWS, VIRTUAL GROUNDS AND AVSS SPINES
YA, YB, YC, YD, YE = 76.0, 91.5, 99.8, 111.0, 125.5
SUB_TAP_Y, AVDD_TAP_Y, RAIL_Y, NCMS_Y, AVDD_TOP_Y, TOP_Y = 89.0, 122.0, 122.5, 124.4, 138.0, 146.0
LANE_VBQ, LANE_VBNC, LANE_O1, LANE_VCMFB, LANE_VBPC, LANE_VBP2 = 96.3, 97.0, 97.7, 106.5, 107.2, 107.9
HEAD_Y, OUT_STACK_Y, PORT_Y = YE - 0.28, YE + 1.0, 109.3
TAIL_TAP_Y, WELL_TAP_Y = YA + 8.8, YA + 10.6

# Spines
for side, vg in ((-1, "vgp"), (1, "vgn")):
    riser(vg, side * 11.0, DAC_VG_Y, YA - 1.2 if side < 0 else YA - 1.9, taps=[row_y["T3"]])
    riser("AVSS", side * 8.75, YB + 0.8, PIN_Y, taps=[bottom_y, top_y, SUB_TAP_Y + 0.5], pin=True)
    stack(side * 8.75, DAC_TAP_Y + 0.5, 0, 2, "AVSS", pad=(0.3, 0.5))
    stack(side * 8.75, UPPER_TAP_Y + 0.5, 0, 2, "AVSS", pad=(0.3, 0.5))


# OP-AMP ROW A: TAIL AND INPUT PAIR
# The pair is M1 M2 M2 M1 in its own n-well, tied to the tail. The tail source is split in
# two halves on either side, in the AVDD well.
tails = [Transistor("pmos", 100, 1, 10, x, YA, "tail", "IB", "AVDD", drain_y=YA + 1.0, source_y=WELL_TAP_Y + 0.5) for x in (-33.5, 19.4)]
pair = [Transistor("pmos", 48, 0.75, 6, x, YA, drain, gate, "tail", drain_y=y, source_y=YA + 1.0)
        for x, drain, gate, y in ((-15.66, "fa", "vgn", YA + 3.0), (-7.58, "fb", "vgp", YA + 5.0),
                                  (0.5, "fb", "vgp", YA + 5.0), (8.58, "fa", "vgn", YA + 3.0))]
for x in (-33.8, 19.1):
    instance("ntap1", {"w": "14.7u", "l": "1u"}, x, WELL_TAP_Y)
    box("NWell", x - 0.3, YA - 0.6, x + 15.0, 88.0)
instance("ntap1", {"w": "31.32u", "l": "1u"}, -15.66, TAIL_TAP_Y)
box("NWell", -16.3, YA - 0.6, 16.3, 86.1)

wire("Metal2", tails[0].columns[1], YA + 1.0, tails[1].columns[-2], YA + 1.0, "tail")
wire("Metal2", pair[0].columns[1], YA + 3.0, pair[3].columns[-2], YA + 3.0, "fa")
wire("Metal2", pair[1].columns[1], YA + 5.0, pair[2].columns[-2], YA + 5.0, "fb")
wire("Metal2", -33.5, WELL_TAP_Y + 0.5, 33.5, WELL_TAP_Y + 0.5, "AVDD")
riser("tail", 0.0, YA + 1.0, TAIL_TAP_Y + 0.5)
stack(0.0, TAIL_TAP_Y + 0.5, 0, 1, "tail")

# Gates
wire("Metal2", pair[1].gates[0], pair[1].gate_y, pair[2].gates[-1], pair[2].gate_y, "vgp")
wire("Metal2", -11.0, YA - 1.2, -6.0, YA - 1.2, "vgp")
riser("vgp", -6.0, YA - 0.38, YA - 1.2)
wire("Metal2", -12.0, YA - 1.9, 12.0, YA - 1.9, "vgn")
for x in (-12.0, 12.0):
    riser("vgn", x, YA - 0.38, YA - 1.9)
wire("Metal2", -41.0, YA - 2.6, 31.0, YA - 2.6, "IB")
for x in (-31.0, 31.0):
    riser("IB", x, YA - 0.38, YA - 2.6)


# OP-AMP ROW B: FOLD SINKS
# MS1 MS2 MS2 MS1 with 7 and 6 fingers per piece, since 13 fingers do not split evenly.
instance("ptap1", {"w": "134u", "l": "1u"}, -67.0, SUB_TAP_Y)
sinks = [Transistor("nmos", 4 * fingers, 4, fingers, x, YB, drain, "vbn", "AVSS", drain_y=y, source_y=YB + 0.8)
         for x, fingers, drain, y in ((-59.04, 7, "fa", YB + 2.0), (-27.08, 6, "fb", YB + 3.2),
                                      (0.5, 7, "fb", YB + 3.2), (32.46, 6, "fa", YB + 2.0))]
wire("Metal2", sinks[0].columns[0], YB + 0.8, sinks[3].columns[-1], YB + 0.8, "AVSS")
wire("Metal2", sinks[0].columns[1], YB + 2.0, sinks[3].columns[-2], YB + 2.0, "fa")
wire("Metal2", sinks[1].columns[1], YB + 3.2, 31.8, YB + 3.2, "fb")
wire("Metal2", -61.47, YB - 0.38, sinks[3].gates[-1], YB - 0.38, "vbn")
for x, y in ((-13.0, YA + 3.0), (14.5, YA + 3.0)):
    riser("fa", x, y, YB + 2.0)
for x in (-4.0, 4.0):
    riser("fb", x, YA + 5.0, YB + 3.2)
for x in (-40.0, 40.0):
    riser("AVSS", x, SUB_TAP_Y + 0.5, YB + 0.8)
for x in (-40.0, -8.75, 8.75, 40.0):
    stack(x, SUB_TAP_Y + 0.5, 0, 1, "AVSS")


# OP-AMP ROW C: CASCODES, OUTPUT SINKS, CMFB PAIR, NMOS BIAS
mqt = Transistor("nmos", 64, 1, 16, -11.19, YC, "cmt", "vbq", "AVSS", drain_y=YC + 0.8, source_y=YC + 2.2)
mq1 = Transistor("nmos", 32, 1, 8, -24.03, YC, "vcmfb", "xoa_ncms", "cmt", drain_y=YC + 2.2, source_y=YC + 0.8)
mq2 = Transistor("nmos", 32, 1, 8, 12.69, YC, "cmd", "VCM", "cmt", drain_y=YC + 2.2, source_y=YC + 0.8)
wire("Metal2", mq1.columns[0], YC + 0.8, mq2.columns[-1], YC + 0.8, "cmt")
riser("vbq", -6.0, mqt.gate_y, LANE_VBQ)
riser("AVSS", 6.0, YB + 0.8, YC + 2.2)
riser("xoa_ncms", -18.0, mq1.gate_y, NCMS_Y)
via(2, -18.0, NCMS_Y, "xoa_ncms")
riser("VCM", 18.0, mq2.gate_y, PORT_Y)
via(2, 18.0, PORT_Y, "VCM")
wire("Metal4", 18.0, PORT_Y, 92.0, PORT_Y, "VCM")

for side, out, o1, fold in ((-1, "OUTP", "o1a", "fa"), (1, "OUTN", "o1b", "fb")):
    cascode = Transistor("nmos", 12, 0.13, 2, -30.0 if side < 0 else 28.68, YC, o1, "vbnc", fold,
                         drain_y=YC + 2.2, source_y=YC + 0.6)
    output = Transistor("nmos", 40, 0.13, 10, -39.0 if side < 0 else 33.6, YC, out, o1, "AVSS",
                        drain_y=YC + 4.6, source_y=YC + 1.0)
    wire("Metal2", side * 31.5, YC + 0.6, cascode.columns[0 if side < 0 else -1], YC + 0.6, fold)
    wire("Metal2", cascode.columns[1], YC + 2.2, side * 27.0, YC + 2.2, o1)
    riser(fold, side * 31.5, YB + 2.0 if side < 0 else YB + 3.2, YC + 0.6)
    riser("vbnc", cascode.columns[1], cascode.gate_y, LANE_VBNC)
    riser("AVSS", side * 38.0, YB + 0.8, YC + 1.0)
    riser(o1, side * 37.0, output.gate_y, LANE_O1)
    wire("Metal2", side * 37.0, LANE_O1, side * 27.0, LANE_O1, o1)
    riser(o1, side * 27.0, LANE_O1, HEAD_Y, taps=[YC + 2.2, YD + 1.0])
    riser(out, side * 35.0, YC + 4.6, OUT_STACK_Y, taps=[YD + 1.0])
wire("Metal2", -46.4, LANE_VBNC, 29.34, LANE_VBNC, "vbnc")
wire("Metal2", -54.47, LANE_VBQ, -6.0, LANE_VBQ, "vbq")

# NMOS bias, left
mb2 = Transistor("nmos", 8, 4, 2, -66.0, YC, "vbn", "vbn", "AVSS", drain_y=YC + 2.4, source_y=YC + 0.8)
mb12 = Transistor("nmos", 15.2, 1, 4, -56.0, YC, "vbq", "vbq", "AVSS", drain_y=YC + 2.4, source_y=YC + 0.8)
mb4 = Transistor("nmos", 6, 0.13, 1, -47.0, YC, "vbnc", "vbnc", "nb4", drain_y=YC + 3.0, source_y=YC + 1.0)
mb5 = Transistor("nmos", 0.5, 1, 1, -45.0, YC, "nb4", "vbnc", "AVSS", drain_y=YC + 1.0, source_y=YC + 2.0)
wire("Metal2", mb2.columns[0], YC + 0.8, mb12.columns[-1], YC + 0.8, "AVSS")
wire("Metal2", mb4.columns[0], YC + 1.0, mb5.columns[1], YC + 1.0, "nb4")
riser("AVSS", -57.5, YB + 0.8, YC + 0.8)
riser("AVSS", mb5.columns[0], YB + 0.8, YC + 2.0)
riser("vbn", -61.47, YB - 0.38, YD + 1.0, taps=[mb2.gate_y, YC + 2.4])
riser("vbq", -54.47, LANE_VBQ, YD + 4.0, taps=[mb12.gate_y, YC + 2.4])
riser("vbnc", -46.4, LANE_VBNC, YD + 2.5, taps=[mb4.gate_y, YC + 3.0])
riser("vbnc", mb5.gates[0], mb5.gate_y, LANE_VBNC)

# NMOS bias, right
mb6 = Transistor("nmos", 8, 4, 2, 43.0, YC, "vbpc", "vbn", "AVSS", drain_y=YC + 2.4, source_y=YC + 0.8)
mb9 = Transistor("nmos", 8, 4, 2, 54.0, YC, "vbp2", "vbn", "AVSS", drain_y=YC + 2.4, source_y=YC + 0.8)
wire("Metal2", mb6.columns[0], YC + 0.8, mb9.columns[-1], YC + 0.8, "AVSS")
riser("AVSS", 53.0, YB + 0.8, YC + 0.8)
for device in (mb6, mb9):
    riser("vbn", device.gates[0], device.gate_y, YB - 0.38)
riser("vbp2", mb9.columns[1], YC + 2.4, LANE_VBP2)


# OP-AMP ROW D: PMOS CASCODES, CMFB LOADS, OUTPUT SOURCES, PMOS BIAS
# Every source on AVDD runs its columns up into the n-well tap.
instance("ntap1", {"w": "130u", "l": "1u"}, -65.0, AVDD_TAP_Y)
box("NWell", -66.0, 109.9, 66.0, 123.6)
for side, out, o1, pa, spa, sq, vgate in ((-1, "OUTP", "o1a", "pa", "spa", "sq3", "vcmfb"), (1, "OUTN", "o1b", "pb", "spb", "sq4", "cmd")):
    source = Transistor("pmos", 100, 0.2, 10, -39.35 if side < 0 else 33.25, YD, out, "vbp2", "AVDD",
                        drain_y=YD + 1.0, source_y=RAIL_Y)
    cascode = Transistor("pmos", 12, 0.2, 2, -30.0 if side < 0 else 28.54, YD, o1, "vbpc", pa,
                         drain_y=YD + 1.0, source_y=YD + 3.0)
    mpq = Transistor("pmos", 12.6, 0.35, 3, -25.5 if side < 0 else 23.01, YD, pa, "vcmfb", spa,
                     drain_y=YD + 3.0, source_y=YD + 1.0)
    load = Transistor("pmos", 16.8, 0.35, 4, -20.0 if side < 0 else 16.78, YD, vgate, vgate, sq,
                      drain_y=YD + 1.0, source_y=YD + 3.0)
    wire("Metal2", cascode.columns[1], YD + 1.0, side * 27.0, YD + 1.0, o1)
    wire("Metal2", cascode.columns[0], YD + 3.0, mpq.columns[-1], YD + 3.0, pa)
    wire("Metal2", load.columns[0 if side < 0 else -1], YD + 3.0, side * 20.8, YD + 3.0, sq)
    riser("vbp2", side * 37.5, source.gate_y, LANE_VBP2)
    riser("vbpc", cascode.columns[1], cascode.gate_y, LANE_VBPC)
    riser("vcmfb", side * 24.25, mpq.gate_y, LANE_VCMFB)
    riser(spa, side * 24.25, YD + 1.0, HEAD_Y)
    riser(sq, side * 20.6, YD + 3.0, HEAD_Y)
    riser(vgate, side * 19.12, YC + 2.2, YD + 1.0, taps=[load.gate_y] + ([LANE_VCMFB] if side < 0 else []))
wire("Metal2", -24.25, LANE_VCMFB, 24.25, LANE_VCMFB, "vcmfb")
wire("Metal2", -29.27, LANE_VBPC, 47.53, LANE_VBPC, "vbpc")
wire("Metal2", -37.5, LANE_VBP2, 58.53, LANE_VBP2, "vbp2")
wire("Metal2", -65.0, RAIL_Y, 65.0, RAIL_Y, "AVDD")

# PMOS bias, left: the IB mirror
mb11 = Transistor("pmos", 20, 1, 2, -60.0, YD, "vbq", "IB", "AVDD", drain_y=YD + 4.0, source_y=RAIL_Y)
mb3 = Transistor("pmos", 20, 1, 2, -55.0, YD, "vbnc", "IB", "AVDD", drain_y=YD + 2.5, source_y=RAIL_Y)
mb1 = Transistor("pmos", 20, 1, 2, -50.0, YD, "vbn", "IB", "AVDD", drain_y=YD + 1.0, source_y=RAIL_Y)
mb0 = Transistor("pmos", 10, 1, 1, -45.0, YD, "IB", "IB", "AVDD", drain_y=YD + 1.0, source_y=RAIL_Y)
wire("Metal2", mb11.gates[0], mb11.gate_y, -40.8, mb11.gate_y, "IB")
wire("Metal2", mb1.columns[1], YD + 1.0, -61.47, YD + 1.0, "vbn")
wire("Metal2", mb3.columns[1], YD + 2.5, -46.4, YD + 2.5, "vbnc")
wire("Metal2", mb11.columns[1], YD + 4.0, -54.47, YD + 4.0, "vbq")
riser("IB", mb0.columns[1], YD + 1.0, mb0.gate_y)
riser("IB", -41.0, YA - 2.6, mb0.gate_y)
via(2, -41.0, PORT_Y, "IB")
wire("Metal4", -41.0, PORT_Y, -92.0, PORT_Y, "IB")

# PMOS bias, right: cascode and output-load gates
mb7 = Transistor("pmos", 8, 0.2, 1, 44.0, YD, "vbpc", "vbpc", "pb7", drain_y=YD + 2.0, source_y=YD + 0.5)
mb8 = Transistor("pmos", 1, 0.5, 1, 46.5, YD, "pb7", "vbpc", "AVDD", drain_y=YD + 0.5, source_y=RAIL_Y)
mb10 = Transistor("pmos", 2.6, 0.2, 1, 50.0, YD, "vbp2", "vbp2", "AVDD", drain_y=YD + 2.0, source_y=RAIL_Y)
wire("Metal2", mb7.columns[0], YD + 0.5, mb8.columns[1], YD + 0.5, "pb7")
riser("vbpc", 44.6, YD + 2.0, LANE_VBPC, taps=[mb7.gate_y])
wire("Metal2", mb8.gates[0], mb8.gate_y, mb6.columns[1], mb8.gate_y, "vbpc")
riser("vbpc", mb6.columns[1], YC + 2.4, mb8.gate_y, taps=[LANE_VBPC])
riser("vbp2", 50.6, YD + 2.0, LANE_VBP2, taps=[mb10.gate_y])


# OP-AMP ROW E: COMPENSATION, CMFB SENSE, DEGENERATION
wire("Metal4", -60.71, NCMS_Y, 60.71, NCMS_Y, "xoa_ncms")
wire("Metal2", -24.25, AVDD_TOP_Y, 24.25, AVDD_TOP_Y, "AVDD")
for side, out, o1, cz, spa, sq in ((-1, "OUTP", "o1a", "cza", "spa", "sq3"), (1, "OUTN", "o1b", "czb", "spb", "sq4")):
    capacitor(18, at(side, 39.5, 18), YE)
    capacitor(14, at(side, 4.5, 14), YE)

    # Nulling resistor and source degeneration
    zero = resistor(1, 3.5, side * 27.0 - 0.5, YE)
    head(zero[0], o1, width=0.96)
    head(zero[1], cz, width=0.96)
    stack(side * 27.0, zero[1][1], 1, 4, cz)
    box("Metal5", side * 26.8, zero[1][1] - 0.3, side * 39.2, zero[1][1] + 0.3, cz)
    for x, length, net in ((side * 24.25, 11.3, spa), (side * 20.6, 8.4, sq)):
        degeneration = resistor(1, length, x - 0.5, YE)
        head(degeneration[0], net, width=0.96)
        head(degeneration[1], "AVDD", AVDD_TOP_Y, width=0.96)

    # CMFB sense resistor, bent
    sense_ends = resistor(0.5, 18.365, -63.0 if side < 0 else 60.46, YE, b=3)
    outer, inner = sense_ends if side < 0 else sense_ends[::-1]
    head(outer, out)
    stack(outer[0], outer[1], 1, 5, out)
    head(inner, "xoa_ncms", NCMS_Y)
    stack(inner[0], NCMS_Y, 1, 3, "xoa_ncms")
    box("Metal5", side * 9.0, NCMS_Y - 0.3, side * 10.0, YE, "xoa_ncms")
    via(3, side * 9.5, NCMS_Y, "xoa_ncms")

    # Output on TopMetal1
    stack(side * 35.0, OUT_STACK_Y, 2, 5, out)
    box("TopMetal1", side * 35.85, OUT_STACK_Y, side * 34.15, 139.0, out)
    box("TopMetal1", side * 58.0, 137.0, side * 8.5, 139.0, out)
    box("TopMetal1", side * 14.54, 134.0, side * 4.46, 139.0, out)
    box("TopMetal1", side * 58.0, 124.37, side * 54.5, 141.0, out)
    box("TopMetal1", side * 64.4, 124.37, side * 56.0, 126.07, out)

riser("AVDD", -2.0, row_y["T4"], TOP_Y, taps=[WELL_TAP_Y + 0.5, RAIL_Y, AVDD_TOP_Y], pin=True)


# PINS AND PROBED NETS
pins = [("AVDD", "Metal3", -2.0, TOP_Y - 0.5), ("VBD", "Metal3", -5.0, PIN_Y + 0.5),
        ("INP", "Metal3", -1.0, PIN_Y + 0.5), ("INN", "Metal3", 1.0, PIN_Y + 0.5),
        ("AVSS", "Metal3", -8.75, PIN_Y + 0.5), ("IB", "Metal4", -91.5, PORT_Y), ("VCM", "Metal4", 91.5, PORT_Y),
        ("OUTP", "TopMetal1", -57.0, 142.0), ("OUTN", "TopMetal1", 57.0, 142.0)]
pins += [(f"TRIM{bit}", "Metal4", -91.5, y) for bit, y in TRIM_Y.items()]
for cell_index in range(7):
    for prefix, position in (("SELQ", cell_index + 1), ("SELQB", 14 - cell_index)):
        pins.append((f"{prefix}{cell_index}", "Metal3", DAC_X + position * DAC_PITCH + HALF_L + 0.785, PIN_Y + 0.5))
for net, layer, x, y in pins:
    label(net, layer, x, y, pin=True)
probed = [("vgp", "Metal3", -11.0, 30.0), ("vgn", "Metal3", 11.0, 30.0), ("xoa_ncms", "Metal4", 0.0, NCMS_Y),
          ("xoa_fa", "Metal2", -13.0, YB + 2.0), ("xoa_fb", "Metal2", 0.0, YB + 3.2),
          ("xoa_o1a", "Metal2", -32.0, LANE_O1), ("xoa_o1b", "Metal2", 32.0, LANE_O1),
          ("xoa_vbn", "Metal2", 0.0, YB - 0.38), ("xoa_vbnc", "Metal2", 0.0, LANE_VBNC)]
probed += [(f"xdac1_tail{cell}", "Metal2", DAC_X + 8 * DAC_PITCH + 3.0, tail_y(cell)) for cell in range(7)]
for net, layer, x, y in probed:
    label(net, layer, x, y)


# OUTPUT
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/integrator1.gds")
