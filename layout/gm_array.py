import math
import os
import sys

import klayout.db as db

# klayout does not put a script's own folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import ACTIV, CONT, METAL1, METAL2, METAL3, NWELL, POLY, PSD, VIA1, VIA2  # noqa: E402
from kit import device, extension, height, label, layout, rect, span  # noqa: E402

# device sizes in um, as in analog/gm_unit.spice
N_PAIR = (0.25, 2.0)
P_PAIR = (0.6, 1.0)
N_TAIL = (0.5, 2.0)
P_TAIL = (1.0, 1.0)
SWITCH = (0.3, 0.13)
INVERTER = (0.3, 0.13)

OUTPUT = "build/layout/gm_array.gds"

# row order of analog/gm_array.spice, end dummies as None
SLICES = [None, *range(31, 0, -2), "H", "Q", *range(2, 31, 2), None]

# cell and tail devices in series for each slice
KINDS = {"H": ("gm_half", 3), "Q": ("gm_quarter", 6)}
UNIT = ("gm_unit", 1)

# Metal3 tracks over the pairs, bottom up. Each differential partner lies on the far side of VDUM,
# and adjacent columns rise in opposite directions, so neither the tracks nor the risers couple a
# node to its partner.
TRACKS = ["INP", "OUTP", "VDUM", "OUTN", "INN"]
TRACK_PITCH = 1.0
PAIR_GAP = 0.8

# Each pair is drawn on its own columns around one shared source, so the drains of a longer pair
# stand further out and jog across the gap. The pitch is the largest of: two wells a slice, 1.8 um
# apart for different nets; two n pairs a slice; and a row of tails between the slice's inverter and
# the next slice's, which holds three n tails or six p tails.
WELL = 2 * P_PAIR[1] + 1.68

# the n tails fold into rows of three, because six 2 um gates in a row would widen every slice by 5 um
N_ROW = 3


TAIL_START = 0.7
PITCH = math.ceil(max(2 * WELL + 3.6,
                      2 * (2 * span(N_PAIR) - 0.3 + 0.21),
                      TAIL_START + N_ROW * span(N_TAIL) - (N_ROW - 1) * 0.3 + 0.405 + 0.21,
                      TAIL_START + 6 * span(P_TAIL) - 5 * 0.3 + 0.405 + 0.21) * 100 - 1e-6) / 100

def via1(cell, x, y, pad=0.21, riser=False):
    rect(cell, METAL1, x - pad / 2, y - 0.145, x + pad / 2, y + 0.145)
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if riser:
        rect(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    else:
        rect(cell, METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(cell, x, y, riser=False):
    if riser:
        rect(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        rect(cell, METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    else:
        rect(cell, METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        rect(cell, METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    rect(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def strap(cell, x1, x2, y):
    # short straps are lengthened to the right to meet the Metal2 area rule
    left, right = min(x1, x2) - 0.145, max(x1, x2) + 0.145
    rect(cell, METAL2, left, y - 0.1, max(right, left + 0.75), y + 0.1)


def stack(cell, x, y):
    via1(cell, x, y, pad=0.4)
    via2(cell, x, y)
    rect(cell, METAL2, x - 0.375, y - 0.1, x + 0.375, y + 0.1)


def wire(cell, x, y1, y2, width=0.16):
    rect(cell, METAL1, x - width / 2, y1, x + width / 2, y2)


class Placed:
    """A transistor placed with its gate vertical: Activ, gate and the centres of its source and drain columns."""

    def __init__(self, cell, kind, size, x, y, flipped=False):
        length, total = size[1], span(size)
        if flipped:
            cell.insert(db.DCellInstArray(device(kind, size).cell_index(), db.DTrans(db.DTrans.M90, x + total, y)))
            self.source, self.drain = x + total - 0.15, x + 0.15
        else:
            cell.insert(db.DCellInstArray(device(kind, size).cell_index(), db.DTrans(x, y)))
            self.source, self.drain = x + 0.15, x + total - 0.15
        self.gate = (x + extension(size), x + extension(size) + length)
        self.bottom, self.top = y, y + height(size)
        self.centre = sum(self.gate) / 2
        if size[0] < 0.3:
            # the dogbone's Metal1 stops short of its pads, which leaves a notch where a wire meets it
            for column in (self.source, self.drain):
                rect(cell, METAL1, column - 0.08, self.bottom, column + 0.08, self.top)


def gate_contact(cell, placed, above):
    """Poly pad, contact and Metal1 pad past one end of the gate; returns the pad's centre."""
    left, right = placed.gate
    # a short gate is widened to a pad, kept further out so the pad clears the source and drain columns
    offset = 0.22 if right - left >= 0.3 else 0.34
    y = placed.top + offset if above else placed.bottom - offset
    x = placed.centre
    pad = max(right - left, 0.3) / 2
    edge = placed.top if above else placed.bottom
    rect(cell, POLY, left, edge, right, y)
    rect(cell, POLY, x - pad, y - 0.15, x + pad, y + 0.15)
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    # the wide Metal1 pad of a short gate meets the area rule where a via lands on it alone
    half = 0.08 if right - left >= 0.3 else 0.2
    rect(cell, METAL1, x - half, y - 0.13, x + half, y + 0.13)
    return x, y


def pair(cell, kind, size, source, y):
    """Two devices sharing one source column at x = source."""
    return (Placed(cell, kind, size, source - span(size) + 0.15, y, flipped=True),
            Placed(cell, kind, size, source - 0.15, y))


def series(cell, kind, size, count, x, y):
    """Devices in a row, each drain column shared as the next one's source."""
    devices = [Placed(cell, kind, size, x + index * (span(size) - 0.3), y) for index in range(count)]
    # inner columns carry no wire, so they are widened to the Metal1 area rule
    for device in devices[1:]:
        rect(cell, METAL1, device.source - 0.1, device.bottom, device.source + 0.1, device.top)
    return devices


def tap(cell, x1, x2, y, n_type):
    """A row of contacts on Activ across x1..x2, centred on y; P+ taps get their pSD."""
    rect(cell, ACTIV, x1, y - 0.15, x2, y + 0.15)
    count = int((x2 - x1 - 0.14 + 0.2) / 0.36)
    start = (x1 + x2) / 2 - (count - 1) * 0.18
    for index in range(count):
        x = start + index * 0.36
        rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if not n_type:
        rect(cell, PSD, x1 - 0.2, y - 0.35, x2 + 0.2, y + 0.35)


# unit, bottom to top
Y_VSS = 0.25
Y_N_TAIL_FOLD = 1.05
Y_VBN = Y_N_TAIL_FOLD + height(N_TAIL) + 0.22
Y_N_TAIL = Y_VBN + 0.22
Y_N_INVERTER = Y_N_TAIL + 0.1
Y_N_GATES = Y_N_TAIL + 1.2
Y_N_SWITCH = Y_N_GATES + 0.34
Y_NTAIL = Y_N_SWITCH + 0.6
# the pairs sit high enough for the enable risers' Metal2 under the tracks to clear the n tail line
BAND = (-(len(TRACKS) // 2) * TRACK_PITCH - 0.55, (len(TRACKS) - 1 - len(TRACKS) // 2) * TRACK_PITCH + 0.45)
Y_N_PAIR = max(Y_NTAIL + 1.2, Y_NTAIL + 0.1 + 0.21 + 0.145 - BAND[0] - PAIR_GAP / 2 - height(N_PAIR))
Y_GAP = Y_N_PAIR + height(N_PAIR) + PAIR_GAP / 2
Y_P_PAIR = Y_N_PAIR + height(N_PAIR) + PAIR_GAP
Y_P_WELL_TOP = Y_P_PAIR + P_PAIR[0] + 0.35 + 0.36 + 0.24
Y_PTAIL = max(Y_P_WELL_TOP + 0.85, Y_GAP + BAND[1] + 0.46)
Y_VDDA_WELL = Y_P_WELL_TOP + 1.8
Y_P_SWITCH = Y_VDDA_WELL + 0.35
Y_P_GATES = Y_P_SWITCH + SWITCH[0] + 0.34
Y_P_GATES_MAIN = Y_P_GATES + 0.45
Y_P_TAIL = Y_P_GATES_MAIN + 0.45
Y_P_INVERTER = Y_P_TAIL + 0.1
Y_VBP = Y_P_TAIL + P_TAIL[0] + 0.22
Y_VDDA = Y_VBP + 0.65
TOP = Y_VDDA + 0.15 + 0.24 + 0.01

X_EN = 0.2 + WELL + 0.66
X_ENB = X_EN + 0.5
X_TAILS = X_EN + TAIL_START
SOURCES = {"main": 0.2 + WELL / 2, "dummy": 0.2 + WELL / 2 + PITCH / 2}

track_y = {name: Y_GAP + (index - len(TRACKS) // 2) * TRACK_PITCH for index, name in enumerate(TRACKS)}
band = (Y_GAP + BAND[0], Y_GAP + BAND[1])
columns = {}


def draw_slice(name, count):
    """One slice, its tail drawn as count unit tail devices in series; returns the cell and the tail gates."""
    cell = layout.create_cell(name)

    # rails and their taps
    rect(cell, METAL1, 0, Y_VSS - 0.25, PITCH, Y_VSS + 0.25)
    tap(cell, 0.2, PITCH - 0.2, Y_VSS, n_type=False)
    rect(cell, METAL1, 0, Y_VDDA - 0.25, PITCH, Y_VDDA + 0.25)
    tap(cell, 0.3, PITCH - 0.3, Y_VDDA, n_type=True)
    rect(cell, NWELL, 0, Y_VDDA_WELL, PITCH, TOP)

    # tails in series, right of the inverters; the end towards the tail line comes first
    n_tails = series(cell, "nmos", N_TAIL, min(count, N_ROW), X_TAILS, Y_N_TAIL)
    wire(cell, n_tails[0].source, n_tails[0].bottom, Y_NTAIL)
    via1(cell, n_tails[0].source, Y_NTAIL)
    for n_tail in n_tails:
        x, _ = gate_contact(cell, n_tail, above=False)
        rect(cell, METAL1, x - 0.3, Y_VBN - 0.13, x + 0.3, Y_VBN + 0.13)

    # the rest of the stack returns along a row under the vbn pads, its gates on the same pads
    if count > N_ROW:
        folded = series(cell, "nmos", N_TAIL, count - N_ROW,
                        X_TAILS + (2 * N_ROW - count) * (span(N_TAIL) - 0.3), Y_N_TAIL_FOLD)
        for n_tail in folded:
            gate_contact(cell, n_tail, above=True)
        wire(cell, n_tails[-1].drain, folded[-1].bottom, n_tails[-1].top)
        wire(cell, folded[0].source, Y_VSS, folded[0].top)
    else:
        wire(cell, n_tails[-1].drain, Y_VSS, n_tails[-1].top)

    p_tails = series(cell, "pmos", P_TAIL, count, X_TAILS, Y_P_TAIL)
    wire(cell, p_tails[0].source, Y_PTAIL, p_tails[0].top)
    via1(cell, p_tails[0].source, Y_PTAIL)
    wire(cell, p_tails[-1].drain, p_tails[-1].bottom, Y_VDDA)
    for p_tail in p_tails:
        x, _ = gate_contact(cell, p_tail, above=True)
        rect(cell, METAL1, x - 0.3, Y_VBP - 0.13, x + 0.3, Y_VBP + 0.13)

    # inverters, gates on the enable riser
    n_inverter = Placed(cell, "nmos", INVERTER, X_EN - 0.34 - INVERTER[1] / 2, Y_N_INVERTER)
    wire(cell, n_inverter.source, Y_VSS, n_inverter.top)
    x, y = gate_contact(cell, n_inverter, above=True)
    stack(cell, x, y)
    y_n_enb = (n_inverter.bottom + n_inverter.top) / 2
    via1(cell, n_inverter.drain, y_n_enb, pad=0.4)
    strap(cell, n_inverter.drain, X_ENB, y_n_enb)
    via2(cell, X_ENB, y_n_enb)

    p_inverter = Placed(cell, "pmos", INVERTER, X_EN - 0.34 - INVERTER[1] / 2, Y_P_INVERTER)
    wire(cell, p_inverter.source, p_inverter.bottom, Y_VDDA)
    x, y = gate_contact(cell, p_inverter, above=False)
    wire(cell, x, Y_P_GATES, y, width=0.21)
    via1(cell, x, Y_P_GATES)
    y_p_enb = (p_inverter.bottom + p_inverter.top) / 2
    via1(cell, p_inverter.drain, y_p_enb, pad=0.4)
    strap(cell, p_inverter.drain, X_ENB, y_p_enb)
    via2(cell, X_ENB, y_p_enb)

    # enable risers on Metal3, dropping to Metal2 under the tracks; EN runs on to the row's bottom
    # edge as the slice's T line
    for x, bottom, top_end in ((X_EN, -0.1, Y_P_GATES + 0.145), (X_ENB, y_n_enb - 0.145, y_p_enb + 0.145)):
        rect(cell, METAL3, x - 0.1, bottom, x + 0.1, band[0])
        via2(cell, x, band[0], riser=True)
        rect(cell, METAL2, x - 0.1, band[0], x + 0.1, band[1])
        via2(cell, x, band[1], riser=True)
        rect(cell, METAL3, x - 0.1, band[1], x + 0.1, top_end)

    # tail lines
    tail_ends = [source - SWITCH[1] - 0.38 for source in SOURCES.values()]
    strap(cell, *tail_ends, Y_NTAIL)
    strap(cell, *tail_ends, Y_PTAIL)

    for half, source in SOURCES.items():
        # pairs, main and dummy drawn alike
        n_left, n_right = pair(cell, "nmos", N_PAIR, source, Y_N_PAIR)
        p_left, p_right = pair(cell, "pmos", P_PAIR, source, Y_P_PAIR)
        rect(cell, NWELL, p_left.drain - 0.46, p_left.bottom - 0.31, p_right.drain + 0.46, Y_P_WELL_TOP)

        # well tie on the pair's source
        y_tie = p_left.top + 0.35 + 0.18
        rect(cell, ACTIV, source - 0.18, y_tie - 0.18, source + 0.18, y_tie + 0.18)
        rect(cell, CONT, source - 0.08, y_tie - 0.08, source + 0.08, y_tie + 0.08)

        # drains joined across the gap, gates joined in poly with one contact in the gap
        for name, n_device, p_device in (("D1", n_left, p_left), ("D2", n_right, p_right)):
            wire(cell, n_device.drain, n_device.top, Y_GAP + 0.08)
            wire(cell, p_device.drain, Y_GAP - 0.08, p_device.bottom)
            low, high = sorted((n_device.drain, p_device.drain))
            rect(cell, METAL1, low - 0.08, Y_GAP - 0.08, high + 0.08, Y_GAP + 0.08)
            columns[half, name] = p_device.drain
        for name, n_device, p_device in (("G1", n_left, p_left), ("G2", n_right, p_right)):
            # poly in the gap only as wide as the overlap of the two gates, to keep the input nodes small
            low, high = max(n_device.gate[0], p_device.gate[0]), min(n_device.gate[1], p_device.gate[1])
            x = (low + high) / 2
            rect(cell, POLY, low, n_device.top, high, p_device.bottom)
            rect(cell, POLY, min(x - 0.15, low), Y_GAP - 0.15, max(x + 0.15, high), Y_GAP + 0.15)
            rect(cell, CONT, x - 0.08, Y_GAP - 0.08, x + 0.08, Y_GAP + 0.08)
            rect(cell, METAL1, x - 0.105, Y_GAP - 0.225, x + 0.105, Y_GAP + 0.225)
            columns[half, name] = x

        # switches under each pair's source, gates out towards the enable risers
        n_switch = Placed(cell, "nmos", SWITCH, source - SWITCH[1] - 0.53, Y_N_SWITCH)
        wire(cell, source, n_switch.bottom, n_left.bottom)
        wire(cell, n_switch.source, n_switch.bottom, Y_NTAIL)
        via1(cell, n_switch.source, Y_NTAIL)
        x, y = gate_contact(cell, n_switch, above=False)
        via1(cell, x, y)
        riser = X_EN if half == "main" else X_ENB
        strap(cell, x, riser, y)
        via2(cell, riser, y)

        p_switch = Placed(cell, "pmos", SWITCH, source - SWITCH[1] - 0.53, Y_P_SWITCH)
        wire(cell, source, p_left.top, p_switch.top)
        wire(cell, p_switch.source, Y_PTAIL, p_switch.top)
        via1(cell, p_switch.source, Y_PTAIL)
        x, y = gate_contact(cell, p_switch, above=True)
        riser, lane = (X_ENB, Y_P_GATES_MAIN) if half == "main" else (X_EN, Y_P_GATES)
        wire(cell, x, y, lane, width=0.21)
        via1(cell, x, lane)
        strap(cell, x, riser, lane)
        via2(cell, riser, lane)

    return cell, [device.centre for device in n_tails], [device.centre for device in p_tails]


slices = {kind: draw_slice(*cells) for kind, cells in [(None, UNIT), *KINDS.items()]}

# the array
top = layout.create_cell("gm_array")
row_end = len(SLICES) * PITCH
first, last = PITCH + columns["main", "D1"] - 0.3, (len(SLICES) - 2) * PITCH + columns["dummy", "D2"] + 0.3


def track(name, y, layer, x1, x2):
    rect(top, layer, x1, y - 0.1, x2, y + 0.1)
    label(top, layer, name, x1 + 0.1, y)


for name, y in track_y.items():
    track(name, y, METAL3, *((0, row_end) if name == "VDUM" else (first, last)))
track("VBN", Y_VBN, METAL2, first, last)
track("VBP", Y_VBP, METAL2, first, last)
label(top, METAL1, "VSS", 0.2, Y_VSS)
label(top, METAL1, "VDDA", 0.2, Y_VDDA)


def riser(x, net):
    """Metal2 from a column's contact in the gap to its track."""
    y = track_y[net]
    low, high = sorted((Y_GAP, y))
    if high - low < 0.44:
        # a short riser is lengthened to meet the Metal2 area rule
        low, high = (low + high) / 2 - 0.22, (low + high) / 2 + 0.22
    via1(top, x, Y_GAP, riser=True)
    rect(top, METAL2, x - 0.1, low - 0.145, x + 0.1, high + 0.145)
    via2(top, x, y, riser=True)


slice_taps = {("main", "D1"): "OUTN", ("main", "G1"): "INP", ("main", "G2"): "INN", ("main", "D2"): "OUTP",
              ("dummy", "D1"): "VDUM", ("dummy", "G1"): "INP", ("dummy", "G2"): "INN", ("dummy", "D2"): "VDUM"}

for position, number in enumerate(SLICES):
    x0 = position * PITCH
    cell, n_gates, p_gates = slices[number if number in KINDS else None]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, 0)))
    if number is None:
        # end dummy: inputs and outputs on VDUM, enable and tails off
        for column in columns.values():
            riser(x0 + column, "VDUM")
        for x in n_gates:
            rect(top, METAL1, x0 + x - 0.145, Y_VSS, x0 + x + 0.145, Y_VBN)
        for x in p_gates:
            rect(top, METAL1, x0 + x - 0.145, Y_VBP, x0 + x + 0.145, Y_VDDA)
        stack(top, x0 + X_EN, Y_VSS)
        continue
    for key, net in slice_taps.items():
        riser(x0 + columns[key], net)
    for x in n_gates:
        via1(top, x0 + x, Y_VBN)
    for x in p_gates:
        via1(top, x0 + x, Y_VBP)
    label(top, METAL3, f"T{number}", x0 + X_EN, -0.05)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: slice {PITCH:g} x {TOP:.2f} um, row {row_end:g} x {TOP:.2f} um")
