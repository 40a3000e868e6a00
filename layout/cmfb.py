import os
import sys

import klayout.db as db

# klayout does not put a script's own folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import ACTIV, CONT, METAL1, METAL2, METAL3, NWELL, POLY, PSD, VIA1, VIA2, device, label, layout  # noqa: E402

# finger sizes (w, l) in um; the schematic's multi-finger devices are drawn finger by finger
TAIL = (0.5, 2.0)
SWITCH = (0.5, 0.13)
PAIR = (1.0, 1.0)
LOAD = (1.0, 1.0)
OFF = (0.3, 0.13)

OUTPUT = "build/layout/cmfb.gds"

# Diffusion columns left to right, each finger between two columns. The tails run A B B A A B B A A B
# (xta, xtb), the pairs a1 a2 b2 b1 b1 b2 a2 a1 about one centre, and the diode loads D S S D D S S D D S
# (xld, xls). Each row has a dummy of its own finger at either end.
TAIL_COLUMNS = ["ta", "VSS", "tb", "VSS", "ta", "VSS", "tb", "VSS", "ta", "VSS", "tb"]
PAIR_COLUMNS = ["sense", "sa", "VBP_CM", "sb", "sense", "sb", "VBP_CM", "sa", "sense"]
PAIR_GATES = ["OUTP", "VCM", "VCM", "OUTN", "OUTN", "VCM", "VCM", "OUTP"]
LOAD_COLUMNS = ["VBP_CM", "VDDA", "sense", "VDDA", "VBP_CM", "VDDA", "sense", "VDDA", "VBP_CM", "VDDA", "sense"]

DUMMY_GAP = 0.5
TRACK_PITCH = 0.5

top = layout.create_cell("cmfb")


def rect(layer, x1, y1, x2, y2):
    kit.rect(top, layer, x1, y1, x2, y2)


def via1(x, y, pad=0.21):
    rect(METAL1, x - pad / 2, y - 0.145, x + pad / 2, y + 0.145)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def stack(x, y):
    """Metal1 to Metal3, with the Metal2 pad widened to the area rule."""
    via1(x, y, pad=0.4)
    rect(METAL2, x - 0.375, y - 0.1, x + 0.375, y + 0.1)
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def wire(x, y1, y2, width=0.16):
    rect(METAL1, x - width / 2, y1, x + width / 2, y2)


def drop(x, y1, y2):
    """Metal1 from a column or pad to a Metal2 track at y2."""
    wire(x, y1, y2)
    via1(x, y2)


def span(size):
    return size[1] + 0.68


class Finger:
    """One finger with its gate vertical: the centres of its two columns and of its gate."""

    def __init__(self, kind, size, x, y):
        top.insert(db.DCellInstArray(device(kind, size).cell_index(), db.DTrans(x, y)))
        self.left, self.right = x + 0.15, x + span(size) - 0.15
        self.gate = (x + 0.34, x + 0.34 + size[1])
        self.centre = sum(self.gate) / 2
        self.bottom, self.top = y, y + size[0]

    def contact(self, above):
        """Poly pad, contact and Metal1 pad just past one end of the gate; returns the pad's height."""
        left, right = self.gate
        y = self.top + 0.22 if above else self.bottom - 0.22
        rect(POLY, left, self.top if above else self.bottom, right, y)
        rect(POLY, left, y - 0.15, right, y + 0.15)
        rect(CONT, self.centre - 0.08, y - 0.08, self.centre + 0.08, y + 0.08)
        rect(METAL1, self.centre - 0.08, y - 0.13, self.centre + 0.08, y + 0.13)
        return y


def row(kind, size, columns, x, y):
    """Fingers sharing their inner columns, with a dummy finger apart at either end; returns both."""
    pitch = span(size) - 0.3
    fingers = [Finger(kind, size, x + index * pitch, y) for index in range(len(columns) - 1)]
    end = x + (len(columns) - 1) * pitch + 0.3
    dummies = [Finger(kind, size, x - DUMMY_GAP - span(size), y), Finger(kind, size, end + DUMMY_GAP, y)]
    return fingers, dummies


def row_width(size, columns):
    return (len(columns) - 1) * (span(size) - 0.3) + 0.3 + 2 * (DUMMY_GAP + span(size))


class Turned:
    """A short switch turned a quarter, its gate across: one column below, one above, and the gate pad to the right."""

    def __init__(self, kind, size, x, y):
        width, length = size
        top.insert(db.DCellInstArray(device(kind, size).cell_index(), db.DTrans(db.DTrans.R90, x + width, y)))
        self.centre = x + width / 2
        self.low, self.high = y + 0.15, y + span(size) - 0.15
        self.bottom, self.top = y, y + span(size)
        low, high = y + 0.34, y + 0.34 + length
        self.gate = (low + high) / 2
        # the pad stands as far out as a short gate's pad in gm_array, so its Metal1 clears the columns
        self.pad = x + width + 0.34
        rect(POLY, x + width, low, self.pad, high)
        rect(POLY, self.pad - 0.15, self.gate - 0.15, self.pad + 0.15, self.gate + 0.15)
        rect(CONT, self.pad - 0.08, self.gate - 0.08, self.pad + 0.08, self.gate + 0.08)
        rect(METAL1, self.pad - 0.13, self.gate - 0.2, self.pad + 0.13, self.gate + 0.2)


def tap(x1, x2, y, n_type):
    """A row of contacts on Activ across x1..x2, centred on y; P+ taps get their pSD."""
    rect(ACTIV, x1, y - 0.15, x2, y + 0.15)
    count = int((x2 - x1 - 0.14 + 0.2) / 0.36)
    start = (x1 + x2) / 2 - (count - 1) * 0.18
    for index in range(count):
        x = start + index * 0.36
        rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if not n_type:
        rect(PSD, x1 - 0.2, y - 0.35, x2 + 0.2, y + 0.35)


# rows and tracks, bottom up
Y_VSS = 0.25
Y_VBN = 0.9
Y_TAIL = 1.5
Y_TA = Y_TAIL + TAIL[0] + 0.45
Y_TB = Y_TA + TRACK_PITCH
Y_SWITCH = Y_TB + 0.4
Y_SA = Y_SWITCH + span(SWITCH) + 0.45
Y_SB = Y_SA + TRACK_PITCH
Y_OUTP = Y_SB + TRACK_PITCH
Y_VCM = Y_OUTP + TRACK_PITCH
Y_OUTN = Y_VCM + TRACK_PITCH
Y_PAIR = Y_OUTN + 0.65
Y_SENSE = Y_PAIR + PAIR[0] + 0.45
Y_VBP = Y_SENSE + TRACK_PITCH
Y_LOAD = Y_VBP + 0.6
Y_VDDA = Y_LOAD + LOAD[0] + 0.85
TOP = Y_VDDA + 0.5

WIDTH = row_width(TAIL, TAIL_COLUMNS) + 1.2
CENTRE = WIDTH / 2
track_y = {"VBN_CMFB": Y_VBN, "ta": Y_TA, "tb": Y_TB, "sa": Y_SA, "sb": Y_SB, "OUTP": Y_OUTP, "VCM": Y_VCM,
           "OUTN": Y_OUTN, "sense": Y_SENSE, "VBP_CM": Y_VBP}
rail_y = {"VSS": Y_VSS, "VDDA": Y_VDDA}
vias = {net: [] for net in track_y}


def start(size, columns):
    """Left end of a row's first finger, so that every row is centred on the tails."""
    return CENTRE - ((len(columns) - 1) * (span(size) - 0.3) + 0.3) / 2


def to_net(x, y, net):
    """Metal1 from (x, y) to the net's rail, or to its track with a via."""
    if net in rail_y:
        wire(x, y, rail_y[net])
    else:
        drop(x, y, track_y[net])
        vias[net].append(x)


# rails and their taps
rect(METAL1, 0, Y_VSS - 0.25, WIDTH, Y_VSS + 0.25)
tap(0.2, WIDTH - 0.2, Y_VSS, n_type=False)
rect(METAL1, 0, Y_VDDA - 0.25, WIDTH, Y_VDDA + 0.25)
tap(0.3, WIDTH - 0.3, Y_VDDA, n_type=True)

# tails, gates down to the vbn_cmfb track
tails, tail_dummies = row("nmos", TAIL, TAIL_COLUMNS, start(TAIL, TAIL_COLUMNS), Y_TAIL)
for finger, net in zip(tails, TAIL_COLUMNS):
    to_net(finger.left, finger.top if net != "VSS" else finger.bottom, net)
to_net(tails[-1].right, tails[-1].top, TAIL_COLUMNS[-1])
for finger in tails:
    to_net(finger.centre, finger.contact(above=False), "VBN_CMFB")
for finger in tail_dummies:
    wire(finger.left, finger.bottom, Y_VSS)
    wire(finger.right, finger.bottom, Y_VSS)
    wire(finger.centre, finger.contact(above=False), Y_VSS)

# series switches outside the pair row, over the outer tail gates, where no tail column rises
switches = {}
for name, tail_net, source_net, finger in (("a", "ta", "sa", tails[0]), ("b", "tb", "sb", tails[-1])):
    switch = Turned("nmos", SWITCH, finger.centre - SWITCH[0] / 2, Y_SWITCH)
    to_net(switch.centre, switch.low, tail_net)
    to_net(switch.centre, switch.high, source_net)
    switches[name] = switch
Y_EN = switches["a"].gate
for switch in switches.values():
    via1(switch.pad, Y_EN)

# input pairs, gates down to their tracks, sources down, drains up
pairs, pair_dummies = row("nmos", PAIR, PAIR_COLUMNS, start(PAIR, PAIR_COLUMNS), Y_PAIR)
for finger, net in zip(pairs, PAIR_COLUMNS):
    to_net(finger.left, finger.top if net in ("sense", "VBP_CM") else finger.bottom, net)
to_net(pairs[-1].right, pairs[-1].top, PAIR_COLUMNS[-1])
for finger, net in zip(pairs, PAIR_GATES):
    to_net(finger.centre, finger.contact(above=False), net)

# pair dummies tied to VSS through Metal3
for finger in pair_dummies:
    y = finger.contact(above=False)
    wire(finger.left, finger.bottom, Y_VCM)
    wire(finger.right, finger.bottom, Y_VCM)
    wire(finger.centre, y, Y_VCM)
    rect(METAL1, finger.left - 0.08, Y_VCM - 0.13, finger.right + 0.08, Y_VCM + 0.13)
    stack(finger.centre, Y_VCM)
    rect(METAL3, finger.centre - 0.1, Y_VSS, finger.centre + 0.1, Y_VCM)
    stack(finger.centre, Y_VSS)

# Diode loads, gates up. Each gate joins the drain column beside it over the row, so only the drain
# columns drop to the tracks, between the pair's rising drains.
loads, load_dummies = row("pmos", LOAD, LOAD_COLUMNS, start(LOAD, LOAD_COLUMNS), Y_LOAD)
for finger, net in zip(loads, LOAD_COLUMNS):
    to_net(finger.left, finger.top if net == "VDDA" else finger.bottom, net)
to_net(loads[-1].right, loads[-1].bottom, LOAD_COLUMNS[-1])
for index, finger in enumerate(loads):
    y = finger.contact(above=True)
    drain = finger.left if LOAD_COLUMNS[index] != "VDDA" else finger.right
    wire(drain, finger.top, y + 0.13)
    low, high = sorted((drain, finger.centre))
    rect(METAL1, low - 0.08, y - 0.13, high + 0.08, y + 0.13)
for finger in load_dummies:
    wire(finger.left, finger.top, Y_VDDA)
    wire(finger.right, finger.top, Y_VDDA)
    wire(finger.centre, finger.contact(above=True), Y_VDDA)

# one pSD over the row, since the dummies stand closer to it than the pSD spacing
rect(PSD, load_dummies[0].left - 0.33, Y_LOAD - 0.3, load_dummies[1].right + 0.33, Y_LOAD + LOAD[0] + 0.3)

# power-down pull-up right of the loads, its gate pad straight over switch b's
off = Turned("pmos", OFF, switches["b"].pad - 0.34 - OFF[0], Y_LOAD)
to_net(off.centre, off.low, "VBP_CM")
to_net(off.centre, off.high, "VDDA")
wire(off.pad, Y_EN, off.gate)

# n-well over the loads, the pull-up and the VDDA tap
rect(NWELL, 0, Y_LOAD - 0.4, WIDTH, TOP)

# tracks; OUTN's runs as far as OUTP's, so that both filter nodes carry the same wire
vias["OUTN"] += [min(vias["OUTP"]), max(vias["OUTP"])]
for net, xs in vias.items():
    rect(METAL2, min(xs) - 0.145, track_y[net] - 0.1, max(xs) + 0.145, track_y[net] + 0.1)
    if not net.islower():
        label(top, METAL2, net, min(xs), track_y[net])
rect(METAL2, switches["a"].pad - 0.145, Y_EN - 0.1, switches["b"].pad + 0.145, Y_EN + 0.1)
label(top, METAL2, "EN", switches["a"].pad, Y_EN)
label(top, METAL1, "VSS", 0.2, Y_VSS)
label(top, METAL1, "VDDA", 0.2, Y_VDDA)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {WIDTH:.2f} x {TOP:.2f} um")
