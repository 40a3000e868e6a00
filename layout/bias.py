import math
import os
import sys

import klayout.db as db

# klayout does not put a script's own folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, POLY, PSD  # noqa: E402
from kit import TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, label, layout  # noqa: E402

OUTPUT = "build/layout/bias.gds"
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# rows wrap at this width, in um
ROW_WIDTH = 156
# space left of each strip's active area, which holds its gate contact and gate riser
LEFT = 0.8
# an island's well stays 1.8 um from any other well
ISLAND_LEFT = 2.2
TRACK_PITCH = 0.5
TRUNK_PITCH = 0.5
ROW_GAP = 2.5
RESISTOR_PITCH = 0.8

top = layout.create_cell("bias")


# the row being drawn; items draw in its coordinates
origin = 0.0


def rect(layer, x1, y1, x2, y2):
    kit.rect(top, layer, x1, y1 + origin, x2, y2 + origin)


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via1(x, y):
    # tall enough for the Metal1 area rule on a narrow column
    rect(METAL1, x - 0.105, y - 0.22, x + 0.105, y + 0.22)
    square(VIA1, x, y, 0.095)


def tap_strip(x1, x2, y, n_type):
    rect(ACTIV, x1, y - 0.15, x2, y + 0.15)
    count = int((x2 - x1 - 0.14 + 0.2) / 0.36)
    start = (x1 + x2) / 2 - (count - 1) * 0.18
    for index in range(count):
        square(CONT, start + index * 0.36, y, 0.08)
    rect(METAL1, x1, y - 0.25, x2, y + 0.25)
    if not n_type:
        rect(PSD, x1 - 0.2, y - 0.35, x2 + 0.2, y + 0.35)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y + origin)))


class Strip:
    """One PCell with its fingers in a row, each contact column on its own net; a finger between
    two columns of one net is a dummy."""

    def __init__(self, kind, width, length, gate, columns, body="VDDA"):
        self.kind, self.width, self.length, self.gate, self.columns, self.body = kind, width, length, gate, columns, body
        self.fingers = len(columns) - 1
        self.dogbone = width < 0.3
        self.height = max(width, 0.3)
        if self.dogbone:
            self.span = length + 0.74
        else:
            self.span = self.fingers * (length + 0.38) + 0.3

    def size(self, island):
        left = ISLAND_LEFT if island else LEFT
        return left + self.span + (0.75 + 0.42 if island else 0)

    def draw(self, x, island):
        x0 = x + (ISLAND_LEFT if island else LEFT)
        width = f"{round(self.width * self.fingers, 3):g}u"
        place(pcell(self.kind, w=width, l=f"{self.length:g}u", ng=self.fingers), x0, 0)
        if self.dogbone:
            columns = [x0 + 0.15, x0 + self.span - 0.15]
            gates = [(x0 + 0.37, x0 + 0.37 + self.length)]
            for column in columns:
                # the dogbone's Metal1 stops short of its pads
                rect(METAL1, column - 0.08, 0, column + 0.08, 0.3)
        else:
            pitch = self.length + 0.38
            columns = [x0 + 0.15 + index * pitch for index in range(self.fingers + 1)]
            gates = [(x0 + 0.34 + index * pitch, x0 + 0.34 + index * pitch + self.length) for index in range(self.fingers)]

        # gates joined in poly under the active area, contact at the left
        x_gate = x0 - 0.45
        dummies = [index for index in range(self.fingers) if self.columns[index] == self.columns[index + 1]]
        active = [gate for index, gate in enumerate(gates) if index not in dummies]
        rect(POLY, x0 - 0.6, -0.7, active[-1][1], -0.4)
        for left, right in active:
            rect(POLY, left, -0.4, right, 0)
        square(CONT, x_gate, -0.55, 0.08)
        rect(METAL1, x_gate - 0.2, -0.68, x_gate + 0.2, -0.42)
        square(VIA1, x_gate, -0.55, 0.095)
        terminals = [(self.gate, x_gate, -0.55)]

        # a dummy finger's gate is contacted above the active area and tied to its own columns
        height = self.height
        for index in dummies:
            left, right = gates[index]
            centre = (left + right) / 2
            column = columns[index] if index == 0 else columns[index + 1]
            rect(POLY, left, height, right, height + 0.5)
            square(CONT, centre, height + 0.34, 0.08)
            rect(METAL1, min(column, centre) - 0.13, height + 0.21, max(column, centre) + 0.13, height + 0.47)
            rect(METAL1, column - 0.08, height / 2, column + 0.08, height + 0.47)

        for net, x_column in zip(self.columns, columns):
            via1(x_column, self.height / 2)
            terminals.append((net, x_column, self.height / 2))

        right = x0 + self.span
        if island:
            # own well with its tap on the body net
            x_tap = right + 0.75
            square(ACTIV, x_tap, 0.18, 0.18)
            square(CONT, x_tap, 0.18, 0.08)
            square(METAL1, x_tap, 0.18, 0.18)
            square(VIA1, x_tap, 0.18, 0.095)
            rect(NWELL, x0 - 0.31, -0.31, x_tap + 0.42, max(self.height, 0.36) + 0.31)
            terminals.append((self.body, x_tap, 0.18))
            right = x_tap + 0.42
        return right, self.height, terminals


def device(kind, width, length, drain, gate, source, fingers=1, body="VDDA"):
    columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Strip(kind, width / fingers, length, gate, columns, body)


def mirror(kind, finger, gate, source, units):
    """Units of two fingers around a drain column in the order given, sources shared, a dummy finger at each end."""
    columns = [source, source]
    for drain in units:
        columns += [drain, source]
    return Strip(kind, finger[0], finger[1], gate, columns + [source])


def diode(kind, finger, drain, gate, source, fingers, chunk):
    """A multi-finger device cut into strips of at most chunk fingers, a dummy finger at each end."""
    strips = []
    while fingers:
        count = min(fingers, chunk)
        columns = [source if index % 2 == 0 else drain for index in range(count + 1)]
        strips.append(Strip(kind, finger[0], finger[1], gate, [columns[0], *columns, columns[-1]]))
        fingers -= count
    return strips


class Resistors:
    """rppd segments of one length side by side, each chain in series, a dummy segment at each end."""

    def __init__(self, length, chains):
        self.length, self.chains = length, chains
        self.count = sum(count for _, _, count in chains) + 2
        self.height = length + 1.2

    def size(self, island):
        return LEFT + self.count * RESISTOR_PITCH

    def draw(self, x, island):
        segment = pcell("rppd", w="0.5u", l=f"{self.length:g}u", b=0)
        x0 = x + LEFT
        positions = iter(x0 + index * RESISTOR_PITCH for index in range(self.count))
        y0, y_low, y_high = 0.5, 0.5 - 0.28, 0.5 + self.length + 0.28
        terminals = []

        def head_strap(left, right, y):
            rect(METAL1, left + 0.02, y - 0.15, right + 0.48, y + 0.15)

        for chain in [[("VSS", "VSS", 1)], self.chains, [("VSS", "VSS", 1)]]:
            for start, end, count in chain:
                segments = [next(positions) for _ in range(count)]
                for xs in segments:
                    place(segment, xs, y0)
                if start == end:
                    # end dummy, both heads on its net
                    via1(segments[0] + 0.25, y_low)
                    via1(segments[0] + 0.25, y_high)
                    terminals.append((start, segments[0] + 0.25, y_low))
                    continue
                for index in range(count - 1):
                    head_strap(segments[index], segments[index + 1], y_high if index % 2 == 0 else y_low)
                for net, xs in ((start, segments[0]), (end, segments[-1])):
                    via1(xs + 0.25, y_low)
                    terminals.append((net, xs + 0.25, y_low))
        return x0 + self.count * RESISTOR_PITCH, self.height, terminals


class Inverters:
    """Kit inverters abutted, rails taken out at the ends."""

    def __init__(self, pins):
        self.pins = pins

    def size(self, island):
        return 0.9 + len(self.pins) * 1.44 + 0.6

    def draw(self, x, island):
        x0 = x + 0.9
        terminals = []
        for index, (output, input_) in enumerate(self.pins):
            xc = x0 + index * 1.44
            place(inverter, xc, 0)
            square(VIA1, xc + 0.47, 1.685, 0.095)
            square(VIA1, xc + 0.97, 2.6, 0.095)
            terminals += [(input_, xc + 0.47, 1.685), (output, xc + 0.97, 2.6)]
        x_end = x0 + len(self.pins) * 1.44
        rect(METAL1, x0 - 0.6, -0.22, x0, 0.22)
        via1(x0 - 0.35, 0)
        rect(METAL1, x_end, 3.56, x_end + 0.6, 4.0)
        via1(x_end + 0.35, 3.78)
        terminals += [("VSS", x0 - 0.35, 0), ("VDDA", x_end + 0.35, 3.78)]
        return x_end + 0.6, 4.17, terminals


def stack(x, y):
    """Vias from Metal5 down to Metal2."""
    for via, metal in ((VIA4, METAL4), (VIA3, METAL3), (VIA2, METAL2)):
        square(via, x, y, 0.095)
        square(metal, x, y, 0.19)


class Capacitor:
    """cap_cmim, top plate brought out on TopMetal1 to its own Metal5 pad."""

    def __init__(self, side, top_net, bottom_net):
        self.side, self.top_net, self.bottom_net = side, top_net, bottom_net

    def size(self, island):
        return LEFT + self.side + 1.2

    def draw(self, x, island):
        x0, y0 = x + LEFT + 0.6, 0.6
        place(pcell("cmim", w=f"{self.side:g}u", l=f"{self.side:g}u"), x0, y0)
        plate_top = y0 + self.side + 0.6
        # bottom plate
        rect(METAL5, x0 + 1.7, plate_top - 0.1, x0 + 2.9, plate_top + 1.2)
        stack(x0 + 2.3, plate_top + 0.7)
        # top plate
        x_top = x0 + 8
        rect(TOPMETAL1, x_top, y0 + self.side - 0.47, x_top + 2, plate_top + 3.5)
        rect(METAL5, x_top + 0.3, plate_top + 1.6, x_top + 1.7, plate_top + 3.2)
        square(TOPVIA1, x_top + 1.2, plate_top + 2.7, 0.21)
        stack(x_top + 0.6, plate_top + 1.9)
        terminals = [(self.bottom_net, x0 + 2.3, plate_top + 0.7), (self.top_net, x_top + 0.6, plate_top + 1.9)]
        return x0 + self.side + 0.6, plate_top + 3.5, terminals


library = db.Layout()
library.read(STDCELLS)
inverter = layout.create_cell("sg13g2_inv_1")
inverter.copy_tree(library.cell("sg13g2_inv_1"))

Q = ["1", "2", "3", "5", "10"]
Q_FINGERS = {"1": 5, "2": 13, "3": 23, "5": 48, "10": 124}

# pmos mirror off pgate: core diode and its mirror at the centre, the line sources spread about it
half = list("QVQC" * 5 + "MD")
UNITS = {"D": "pgate", "M": "core_pm", "V": "vbn_feed", "C": "cmfb_feed", "Q": "qn_feed"}
p_mirror = mirror("pmos", (0.5, 0.5), "pgate", "VDDA", [UNITS[unit] for unit in half + half[::-1]])

# nmos mirror off ngate: the core diode at the centre, the degenerated side split about it
n_half = ["qp_feed"] * 5
n_mirror = mirror("nmos", (0.5, 2), "ngate", "VSS", ["kick"] + n_half + ["ngate"] + n_half)
n_degen = mirror("nmos", (0.5, 2), "ngate", "degen", ["core_nw", "core_nw"])

SWITCH = 0.13

# groups, bottom up; a row of kind "n" takes pmos as islands in their own wells
groups = [
    ("vdum", "n", [
        device("pmos", 0.5, SWITCH, "dum_top", "en_b", "VDDA"),
        device("pmos", 0.5, 2, "VDUM", "VDUM", "dum_top"),
        device("nmos", 0.5, 16, "VDUM", "VDUM", "dum_bot"),
        device("nmos", 0.5, SWITCH, "dum_bot", "EN", "VSS"),
        device("nmos", 0.3, SWITCH, "VDUM", "en_b", "VCM"),
        device("pmos", 0.3, SWITCH, "VDUM", "en_d", "VCM"),
    ]),
    ("vcm keeper", "n", [
        device("pmos", 0.3, SWITCH, "keep_top", "EN", "VDDA"),
        device("pmos", 0.15, 16, "keep_n", "keep_n", "keep_top"),
        device("nmos", 0.8, 16, "keep_n", "keep_n", "keep_mid"),
        device("pmos", 0.15, 16, "keep_p", "keep_p", "keep_mid", body="keep_mid"),
        device("nmos", 0.15, 16, "keep_p", "keep_p", "keep_bot"),
        device("nmos", 0.3, SWITCH, "keep_bot", "en_b", "VSS"),
        device("pmos", 1, SWITCH, "src_top", "EN", "VDDA"),
        device("nmos", 6.4, 16, "src_top", "keep_n", "VCM"),
        device("pmos", 1.2, 16, "snk_bot", "keep_p", "VCM", body="VCM"),
        device("nmos", 1, SWITCH, "snk_bot", "en_b", "VSS"),
    ]),
    ("resistors", "n", [
        device("pmos", 0.5, SWITCH, "vcm_top", "en_b", "VDDA"),
        Resistors(57.6, [("vcm_top", "VCM", 50), ("VCM", "vcm_bot", 50)]),
        device("nmos", 0.5, SWITCH, "vcm_bot", "EN", "VSS"),
        Resistors(58, [("degen", "VSS", 10)]),
        Capacitor(14.8, "VDDA", "VCM"),
    ]),
    ("core n", "n", [
        n_degen, n_mirror, n_degen,
        device("nmos", 0.5, SWITCH, "core_pm", "EN", "ngate"),
        device("nmos", 0.5, SWITCH, "pgate", "EN", "core_nw"),
        device("nmos", 0.5, SWITCH, "ngate", "en_b", "VSS"),
        device("nmos", 0.15, 0.5, "pgate", "kick", "kick_src"),
        device("nmos", 0.15, 20, "kick_src", "EN", "ngate"),
        device("nmos", 0.5, SWITCH, "qp_casc", "EN", "qp_feed"),
        device("nmos", 1, 0.5, "VBP_Q", "VCM", "qp_casc"),
    ]),
    ("core p", "p", [
        p_mirror,
        device("pmos", 0.5, SWITCH, "pgate", "en_d", "VDDA"),
        device("pmos", 0.5, SWITCH, "kick", "en_d", "VDDA"),
        device("pmos", 0.15, 20, "kick", "VDUM", "VDDA"),
        device("pmos", 0.5, SWITCH, "VBP_Q", "en_d", "VDDA"),
    ]),
    ("q diodes p", "p", [
        item
        for q in Q
        for item in [
            *diode("pmos", (1, 1), f"qp{q}_d", f"qp{q}_g", "VDDA", Q_FINGERS[q], 98),
            device("pmos", 1, SWITCH, f"qp{q}_d", f"q{q}_b", "VBP_Q"),
            device("pmos", 0.3, SWITCH, f"qp{q}_g", f"q{q}_b", "VBP_Q"),
            device("pmos", 0.3, SWITCH, f"qp{q}_g", f"QSEL{q}", "VDDA"),
        ]
    ]),
    ("lines", "n", [
        Inverters([("en_b", "EN"), ("en_d", "en_b")] + [(f"q{q}_b", f"QSEL{q}") for q in Q]),
        device("nmos", 0.5, SWITCH, "vbn_feed", "EN", "VBN"),
        device("nmos", 1.5, 2, "VBN", "VBN", "VSS", fingers=3),
        device("nmos", 0.5, SWITCH, "VBN", "en_b", "VSS"),
        device("nmos", 0.5, SWITCH, "cmfb_feed", "EN", "VBN_CMFB"),
        device("nmos", 1.5, 2, "VBN_CMFB", "VBN_CMFB", "VSS", fingers=3),
        device("nmos", 0.5, SWITCH, "VBN_CMFB", "en_b", "VSS"),
        device("nmos", 0.5, SWITCH, "qn_feed", "EN", "VBN_Q"),
        device("nmos", 0.5, SWITCH, "VBN_Q", "en_b", "VSS"),
    ]),
    ("q diodes n", "n", [
        item
        for q in Q
        for item in [
            *diode("nmos", (0.5, 2), f"qn{q}_d", f"qn{q}_g", "VSS", Q_FINGERS[q], 62),
            device("nmos", 1, SWITCH, f"qn{q}_d", f"QSEL{q}", "VBN_Q"),
            device("nmos", 0.3, SWITCH, f"qn{q}_g", f"QSEL{q}", "VBN_Q"),
            device("nmos", 0.3, SWITCH, f"qn{q}_g", f"q{q}_b", "VSS"),
        ]
    ]),
]

# VCM and VDUM are high-impedance lines, so their tracks and trunks lie between the supplies' and away
# from the enables, whose edges coupled into VCM and held it 20 mV off for the first 0.9 us. These nets
# and the core's nodes take the top tracks of each channel, which no riser crosses.
QUIET = ["pgate", "ngate", "kick", "degen", "VDDA", "VCM", "VSS", "VDUM"]


def order(net):
    return (QUIET.index(net) + 1 if net in QUIET else 0, net)


PORTS = ["EN", "QSEL1", "QSEL2", "QSEL3", "QSEL5", "QSEL10", "VBN", "VBN_Q", "VBP_Q", "VBN_CMFB", "VCM", "VDUM", "VDDA", "VSS"]

# rows: each group wraps into rows of at most ROW_WIDTH
rows = []
for name, kind, items in groups:
    rows.append((kind, []))
    cursor = 0.5
    for item in items:
        island = kind == "n" and getattr(item, "kind", "") == "pmos"
        if cursor + item.size(island) > ROW_WIDTH and rows[-1][1]:
            rows.append((kind, []))
            cursor = 0.5
        rows[-1][1].append((item, island))
        cursor += item.size(island)

# placement, each row with its channel of Metal3 tracks above it
y = 2.0
tracks = {}
risers = []
right_edge = 0
for kind, items in rows:
    origin = y
    terminals, cursor, height = [("VSS" if kind == "n" else "VDDA", 0.25, -1.2)], 0.5, 0
    for item, island in items:
        cursor, item_height, item_terminals = item.draw(round(cursor, 2), island)
        height = max(height, item_height)
        terminals += item_terminals
    end = cursor + 0.3
    tap_strip(0, end, -1.2, n_type=kind == "p")
    via1(0.25, -1.2)
    if kind == "p":
        rect(NWELL, -0.3, -1.6, end + 0.3, height + 0.31)
    right_edge = max(right_edge, end)

    nets = sorted({net for net, _, _ in terminals}, key=order)
    channel = y + height + 0.8
    for index, net in enumerate(nets):
        tracks.setdefault(net, []).append([channel + index * TRACK_PITCH, math.inf, -math.inf])
    for net, x, y_terminal in terminals:
        track = tracks[net][-1]
        track[1], track[2] = min(track[1], x), max(track[2], x)
        risers.append((x, y + y_terminal, track[0]))
    y = channel + len(nets) * TRACK_PITCH + ROW_GAP

origin = 0.0
for x, y_low, y_high in risers:
    rect(METAL2, x - 0.1, y_low - 0.145, x + 0.1, y_high + 0.145)
    square(VIA2, x, y_high, 0.095)
    rect(METAL3, x - 0.145, y_high - 0.1, x + 0.145, y_high + 0.1)

# nets in more than one row meet on Metal2 trunks right of the rows
x_trunk = right_edge + 1.0
for net, net_tracks in sorted(tracks.items(), key=lambda item: order(item[0])):
    if len(net_tracks) > 1:
        for track in net_tracks:
            track[2] = x_trunk
            square(VIA2, x_trunk, track[0], 0.095)
            rect(METAL3, x_trunk - 0.145, track[0] - 0.1, x_trunk + 0.145, track[0] + 0.1)
        levels = [track[0] for track in net_tracks]
        rect(METAL2, x_trunk - 0.1, min(levels) - 0.145, x_trunk + 0.1, max(levels) + 0.145)
        x_trunk += TRUNK_PITCH
    for y_track, left, right in net_tracks:
        rect(METAL3, left - 0.2, y_track - 0.1, right + 0.2, y_track + 0.1)
    if net in PORTS:
        y_track, left, _ = net_tracks[0]
        label(top, METAL3, net, left - 0.1, y_track)

missing = [port for port in PORTS if port not in tracks]
if missing:
    raise SystemExit(f"ports without a track: {missing}")

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {len(rows)} rows, {box.width():.1f} x {box.height():.1f} um")
