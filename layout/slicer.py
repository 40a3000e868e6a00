import os
import sys

import klayout.db as db

# klayout does not put a script's own folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import ACTIV, CONT, METAL1, METAL2, METAL3, NWELL, POLY, PSD, VIA1, VIA2  # noqa: E402
from kit import device, extension, height, label, layout, span  # noqa: E402

# device sizes in um, as in analog/slicer.spice; the input devices are drawn as two fingers each
TAIL = (0.3, 3.0)
INPUT = (2.0, 1.5)
LATCH_N = (1.0, 1.0)
LATCH_P = (1.0, 0.5)
PRECHARGE = (0.5, 0.13)
UNIT_LATCH = (0.15, 0.41)
UNIT_INPUT = (0.15, 0.205)

OUTPUT = "build/layout/slicer.gds"
STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# The slicer is drawn as its right half, on the nets of the on side, and mirrored about x = 0 onto
# the op side. The input pair is the exception: its four fingers stand A B B A across the axis, so
# the mirror keeps its nets.
MIRROR = {"op": "on", "sp": "sn", "opn": "onn", "opb": "onb", "INP": "INP", "INN": "INN"}
MIRROR.update({value: key for key, value in MIRROR.items()})
for bit in range(4):
    MIRROR[f"addp{bit}"], MIRROR[f"addn{bit}"] = f"addn{bit}", f"addp{bit}"
    MIRROR[f"dropp{bit}"], MIRROR[f"dropn{bit}"] = f"dropn{bit}", f"dropp{bit}"

top = layout.create_cell("slicer")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    kit.rect(top, layer, snap(x1), snap(y1), snap(x2), snap(y2))


def via1(x, y, pad=0.21, riser=True, tall=0.45):
    # the Metal1 pad is tall enough for the area rule where a via lands on a gate pad alone
    x, y = snap(x), snap(y)
    rect(METAL1, x - pad / 2, y - tall / 2, x + pad / 2, y + tall / 2)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if riser:
        rect(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    else:
        rect(METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(x, y):
    x, y = snap(x), snap(y)
    rect(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    rect(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire(x, y1, y2, width=0.16):
    rect(METAL1, x - width / 2, y1, x + width / 2, y2)


def riser(x, y1, y2, tall=0.45):
    """Metal2 from a via1 at y1 to a via2 at y2, lengthened to the Metal2 area rule when short."""
    x = snap(x)
    low, high = sorted((y1, y2))
    if high - low < 0.44:
        low, high = (low + high) / 2 - 0.22, (low + high) / 2 + 0.22
    via1(x, y1, tall=tall)
    rect(METAL2, x - 0.1, low - 0.145, x + 0.1, high + 0.145)
    via2(x, y2)


class Placed:
    """A transistor with its gate vertical, placed by its left edge x in the right half's coordinates.

    side -1 draws its mirror image about the axis; flipped puts the drain on the left."""

    def __init__(self, kind, size, x, y, flipped=False, side=1):
        total = span(size)
        if side < 0:
            x, flipped = -x - total, not flipped
        if flipped:
            top.insert(db.DCellInstArray(device(kind, size).cell_index(), db.DTrans(db.DTrans.M90, x + total, y)))
            self.source, self.drain = x + total - 0.15, x + 0.15
        else:
            top.insert(db.DCellInstArray(device(kind, size).cell_index(), db.DTrans(x, y)))
            self.source, self.drain = x + 0.15, x + total - 0.15
        self.size = size
        self.gate = (x + extension(size), x + extension(size) + size[1])
        self.bottom, self.top = y, y + height(size)
        self.middle = (self.bottom + self.top) / 2
        self.centre = sum(self.gate) / 2
        if size[0] < 0.3:
            # the dogbone's Metal1 stops short of its pads, which leaves a notch where a wire meets it
            for column in (self.source, self.drain):
                rect(METAL1, column - 0.08, self.bottom, column + 0.08, self.top)


def gate_contact(placed, above, far=False):
    """Poly pad, contact and Metal1 pad past one end of the gate; returns the pad's centre."""
    left, right = placed.gate
    # a short gate is widened to a pad, kept further out so the pad clears the source and drain
    # columns; far keeps it there for every length, where a Metal1 bar joins the pads
    offset = 0.22 if right - left >= 0.3 and not far else 0.34
    y = snap(placed.top + offset if above else placed.bottom - offset)
    x = snap(placed.centre)
    pad = max(right - left, 0.3) / 2
    edge = placed.top if above else placed.bottom
    rect(POLY, left, edge, right, y)
    rect(POLY, x - pad, y - 0.15, x + pad, y + 0.15)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    half = 0.08 if right - left >= 0.3 else 0.2
    rect(METAL1, x - half, y - 0.13, x + half, y + 0.13)
    return x, y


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


def net(name, side):
    return name if side > 0 else MIRROR.get(name, name)


class Tracks:
    """Horizontal Metal3 tracks, each holding the points that risers bring to it."""

    def __init__(self, names, y_first, pitch=-0.6):
        # a name may hold two nets of opposite halves, as "on|op"
        self.y = {}
        for index, names_here in enumerate(names):
            for name in names_here.split("|"):
                self.y[name] = y_first + index * pitch
        self.points = {name: [] for name in self.y}

    def add(self, name, x):
        self.points[name].append(x)
        return self.y[name]

    def draw(self, mirrored=(), extra=()):
        """Draws every track over its points; a mirrored pair of nets gets the union of both spans."""
        extents = {name: (min(points), max(points)) for name, points in self.points.items() if points}
        for name, x in extra:
            low, high = extents[name]
            extents[name] = (min(low, x), max(high, x))
        for first, second in mirrored:
            low = min(extents[first][0], -extents[second][1])
            high = max(extents[first][1], -extents[second][0])
            extents[first], extents[second] = (low, high), (-high, -low)
        for name, (low, high) in extents.items():
            rect(METAL3, low - 0.145, self.y[name] - 0.1, high + 0.145, self.y[name] + 0.1)
        return extents


# core, bottom to top
Y_VSS = 0.0
Y_CLK_BAR = Y_VSS + 0.9
Y_TAIL = Y_CLK_BAR + 0.7
Y_INP = Y_TAIL + height(TAIL) + 0.7
Y_INN = Y_INP + 0.6
Y_TAIL_BAR = Y_INN + 0.7
Y_INPUT = Y_TAIL_BAR + 0.8
Y_LATCH = Y_INPUT + INPUT[0] + 0.8
# The order on, sn, sp, op puts each node beside its mirror's neighbours, and a clock track at
# both ends couples the clock equally into op and on.
CORE_TRACKS = Tracks(["CLK_LOW", "on", "sn", "sp", "op", "CLK"], Y_LATCH + LATCH_N[0] + 1.0, pitch=0.6)
Y_PMOS = CORE_TRACKS.y["CLK"] + 1.0
Y_NTAP = Y_PMOS + LATCH_P[0] + 0.8
Y_VDDA = Y_NTAP

# x of the right half's columns, from the axis out
INPUT_SOURCE = 2.18
DUMMY_X = INPUT_SOURCE + span(INPUT) - 0.15 + 0.3
LATCH_X = 0.97
X_CLK = 7.2
X_TRUNK = {"on": 9.0, "sn": 8.4}

core = {}
for side in (1, -1):
    # input pair A B B A: each half holds a B finger (INN) inside and an A finger (INP) outside
    inner = Placed("nmos", INPUT, INPUT_SOURCE - span(INPUT) + 0.15, Y_INPUT, flipped=True, side=side)
    outer = Placed("nmos", INPUT, INPUT_SOURCE - 0.15, Y_INPUT, side=side)
    dummy = Placed("nmos", INPUT, DUMMY_X, Y_INPUT, side=side)
    for finger, name, y_track in ((inner, "INN", Y_INN), (outer, "INP", Y_INP)):
        x, y = gate_contact(finger, above=False)
        riser(x, y, y_track)
    core[side, "INN"], core[side, "INP"] = inner.centre, outer.centre
    wire(inner.drain, inner.top, Y_INPUT + INPUT[0] + 0.3)
    riser(outer.drain, outer.middle, CORE_TRACKS.add("sp", outer.drain))
    wire(inner.source, Y_TAIL_BAR, inner.bottom)

    # dummy finger, every terminal on VSS
    x, y = gate_contact(dummy, above=False)
    wire(x, Y_VSS, y)
    wire(dummy.source, Y_VSS, dummy.top)
    wire(dummy.drain, Y_VSS, dummy.top)

    # latch: nmos under the tracks, pmos and precharge above them on one diffusion
    latch_n = Placed("nmos", LATCH_N, LATCH_X, Y_LATCH, flipped=True, side=side)
    x, y = gate_contact(latch_n, above=True)
    riser(x, y, CORE_TRACKS.add(net("op", side), x))

    # the latch pmos shares its source with its mirror; the precharge pair stands on its own
    # diffusion, because a shared drain would bring the wider Activ against the narrow gate
    latch_p = Placed("pmos", LATCH_P, -0.15, Y_PMOS, side=side)
    precharge_o = Placed("pmos", PRECHARGE, abs(latch_p.drain) + 0.45, Y_PMOS, flipped=True, side=side)
    precharge_s = Placed("pmos", PRECHARGE, abs(precharge_o.source) - 0.15, Y_PMOS, side=side)
    for source in (latch_p.source, precharge_o.source):
        wire(source, Y_PMOS, Y_VDDA)
    x, y = gate_contact(latch_p, above=False)
    riser(x, y, CORE_TRACKS.add(net("op", side), x))

    # both output drains meet the latch nmos drain on one riser between them
    y_strap = precharge_o.middle
    rect(METAL1, latch_p.drain, y_strap - 0.145, precharge_o.drain, y_strap + 0.145)
    column = latch_n.drain
    via1(column, y_strap, tall=0.29)
    via1(column, latch_n.middle)
    rect(METAL2, column - 0.1, latch_n.middle, column + 0.1, y_strap)
    via2(column, CORE_TRACKS.add(net("on", side), column))

    # precharge gates joined in Metal1, one riser between them
    clock_pads = [gate_contact(precharge, above=False) for precharge in (precharge_o, precharge_s)]
    rect(METAL1, clock_pads[0][0], clock_pads[0][1] - 0.145, clock_pads[1][0], clock_pads[1][1] + 0.145)
    riser(precharge_o.source, clock_pads[0][1], CORE_TRACKS.add("CLK", precharge_o.source), tall=0.29)

    # the precharge drain on the s node and the latch nmos source share one riser
    column = precharge_s.drain
    via1(column, precharge_s.middle)
    via1(column, latch_n.middle)
    rect(METAL2, column - 0.1, latch_n.middle, column + 0.1, precharge_s.middle)
    via2(column, CORE_TRACKS.add(net("sn", side), column))

    # clock down the side to the bar under the tail
    CORE_TRACKS.add("CLK", side * X_CLK)
    via2(side * X_CLK, CORE_TRACKS.y["CLK"])
    via2(side * X_CLK, CORE_TRACKS.add("CLK_LOW", side * X_CLK))
    via2(side * X_CLK, Y_CLK_BAR)
    rect(METAL2, side * X_CLK - 0.1, Y_CLK_BAR, side * X_CLK + 0.1, CORE_TRACKS.y["CLK"])

# the inner drains meet over the axis and rise there on one riser
y_strap = Y_INPUT + INPUT[0] + 0.3
rect(METAL1, -abs(inner.drain) - 0.08, y_strap - 0.145, abs(inner.drain) + 0.08, y_strap + 0.145)
riser(0, y_strap, CORE_TRACKS.add("sn", 0), tall=0.29)

# input tracks, tail bar
for name, y in (("INP", Y_INP), ("INN", Y_INN)):
    rect(METAL3, -core[1, name] - 0.145, y - 0.1, core[1, name] + 0.145, y + 0.1)
    label(top, METAL3, name, -core[1, name], y)
rect(METAL1, -INPUT_SOURCE - 0.08, Y_TAIL_BAR - 0.13, INPUT_SOURCE + 0.08, Y_TAIL_BAR + 0.13)

# tail
tail = Placed("nmos", TAIL, -span(TAIL) / 2, Y_TAIL)
wire(tail.drain, tail.top, Y_TAIL_BAR)
wire(tail.source, Y_VSS, tail.top)
x, y = gate_contact(tail, above=False)
riser(x, y, Y_CLK_BAR)
rect(METAL3, -X_CLK - 0.145, Y_CLK_BAR - 0.1, X_CLK + 0.145, Y_CLK_BAR + 0.1)
label(top, METAL3, "CLK", 0, Y_CLK_BAR)

# rails of the core
core_half = DUMMY_X + span(INPUT) + 0.3
tap(-core_half, core_half, Y_VSS, n_type=False)
pmos_half = abs(precharge_s.drain) + 0.15
tap(-pmos_half, pmos_half, Y_NTAP, n_type=True)
rect(NWELL, -pmos_half - 0.31, Y_PMOS - 0.31, pmos_half + 0.31, Y_NTAP + 0.4)

# on and sn trunks down the right side to the trim rows, op and sp down the left
for name, x in X_TRUNK.items():
    CORE_TRACKS.add(name, x)
    CORE_TRACKS.add(MIRROR[name], -x)
CORE_TRACKS.draw(mirrored=[("on", "op"), ("sn", "sp")])

# trim units, three rows a side below the core: units on the latch output for the add bit, units
# on the latch output for the drop bit, and units on the input node
ROW_PITCH = 1.9
# the middle row runs its bits the other way, so that the three rows' risers spread out
ROWS = [("on", "addn", UNIT_LATCH, (3, 2, 1, 0)), ("on", "dropp", UNIT_LATCH, (0, 1, 2, 3)),
        ("sn", "addp", UNIT_INPUT, (3, 2, 1, 0))]
GROUP_GAP = 0.6
ROW_START = 0.6
Y_ROW = [Y_VSS - 1.2 - index * ROW_PITCH for index in range(1, len(ROWS) + 1)]
Y_TRIM_TAP = Y_ROW[-1] - 1.1

groups = []
for side in (1, -1):
    for (gate_net, control, size, bits), y in zip(ROWS, Y_ROW):
        x = ROW_START
        pitch = span(size) - 0.3
        pads = []
        for bit in bits:
            units = [Placed("nmos", size, x + index * pitch, y, side=side) for index in range(2 ** bit)]
            columns = sorted({column for unit in units for column in (unit.source, unit.drain)})
            pads += [gate_contact(unit, above=True, far=True) for unit in units]
            y_bar = y - 0.45
            for column in columns:
                wire(column, y_bar, y + 0.3)
            rect(METAL1, columns[0] - 0.08, y_bar - 0.145, columns[-1] + 0.08, y_bar + 0.145)
            groups.append((net(f"{control}{bit}", side), columns, y_bar))
            x += 2 ** bit * pitch + 0.3 + GROUP_GAP
        y_pad = pads[0][1]
        trunk = side * X_TRUNK[gate_net]
        xs = [pad[0] for pad in pads] + [trunk]
        rect(METAL1, min(xs) - 0.2, y_pad - 0.145, max(xs) + 0.2, y_pad + 0.145)
        via1(trunk, y_pad, tall=0.29)

# the sn and sp trunks end on the input units' gate bar, the on and op trunks go on to the logic
for side in (1, -1):
    rect(METAL2, side * X_TRUNK["sn"] - 0.1, Y_ROW[2] + 0.64, side * X_TRUNK["sn"] + 0.1, CORE_TRACKS.y[net("sn", side)])
    via2(side * X_TRUNK["sn"], CORE_TRACKS.y[net("sn", side)])
    via2(side * X_TRUNK["on"], CORE_TRACKS.y[net("on", side)])

tap(-ROW_START - 14.5, ROW_START + 14.5, Y_TRIM_TAP, n_type=False)

# logic row of kit cells: output buffers and the sr latch at the axis, the select gates outside
library = db.Layout()
library.read(STDCELL_GDS)
kit_cells = {}


def kit_cell(name):
    if name not in kit_cells:
        cell = layout.create_cell(name)
        cell.copy_tree(library.cell(name))
        # the cells' own labels would name the flattened layout's nets
        for layer in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(layer).erase(shape)
        kit_cells[name] = cell
    return kit_cells[name]


# pin centres in each cell's own frame; y is where a via lands on the pin
PINS = {
    "sg13g2_inv_1": {"A": (0.4675, 1.685), "Y": (0.97, 1.0)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.4)},
    "sg13g2_nand2b_1": {"A_N": (0.3975, 1.6825), "B": (1.0225, 1.6825), "Y": (1.335, 2.85)},
    "sg13g2_fill_1": {},
}
WIDTHS = {"sg13g2_inv_1": 1.44, "sg13g2_nand2_1": 1.92, "sg13g2_nand2b_1": 2.4, "sg13g2_fill_1": 0.48}

# cells of the right half from the axis out, with the net on each pin (pins going up to the trim
# channel are marked +, the others go down to the input channel); the left half mirrors them with
# its own gates
RIGHT_CELLS = [("sg13g2_inv_1", {"A": "+on", "Y": "onn"}),
               ("sg13g2_inv_1", {"A": "onn", "Y": "onb"}),
               ("sg13g2_nand2_1", {"Y": "decb", "A": "DEC", "B": "onb"})]
LEFT_CELLS = [("sg13g2_inv_1", {"A": "+op", "Y": "opn"}),
              ("sg13g2_inv_1", {"A": "opn", "Y": "opb"}),
              ("sg13g2_nand2_1", {"Y": "DEC", "A": "decb", "B": "opb"})]
for bit in (3, 2, 1, 0):
    RIGHT_CELLS += [("sg13g2_nand2b_1", {"Y": f"+addn{bit}", "A_N": "TRIM4", "B": f"TRIM{bit}"}),
                    ("sg13g2_inv_1", {"A": f"+addp{bit}", "Y": f"+dropp{bit}"})]
    LEFT_CELLS += [("sg13g2_nand2_1", {"Y": f"+addp{bit}", "A": f"TRIM{bit}", "B": "TRIM4"}),
                   ("sg13g2_inv_1", {"A": f"+addn{bit}", "Y": f"+dropn{bit}"}),
                   ("sg13g2_fill_1", {})]

UP_TRACKS = Tracks([f"addp{bit}" for bit in range(4)] + [f"addn{bit}" for bit in range(4)]
                   + [f"dropp{bit}|dropn{bit}" for bit in range(4)] + ["on|op"], Y_TRIM_TAP - 1.0)
Y_LOGIC = min(UP_TRACKS.y.values()) - 0.8 - 3.78
DOWN_TRACKS = Tracks(["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "DEC", "decb", "onn|opn", "onb|opb"],
                     Y_LOGIC - 1.0)

taken = []
for side, cells in ((1, RIGHT_CELLS), (-1, LEFT_CELLS)):
    x = 0
    for name, pins in cells:
        width = WIDTHS[name]
        if side > 0:
            top.insert(db.DCellInstArray(kit_cell(name).cell_index(), db.DTrans(x, Y_LOGIC)))
        else:
            top.insert(db.DCellInstArray(kit_cell(name).cell_index(), db.DTrans(db.DTrans.M90, -x, Y_LOGIC)))
        for pin, target in pins.items():
            px, py = PINS[name][pin]
            px = snap(side * (x + px))
            py = snap(py + Y_LOGIC)
            if target.startswith("+"):
                taken.append((px, py, UP_TRACKS.y[target[1:]]))
                riser(px, py, UP_TRACKS.add(target[1:], px), tall=0.29)
            else:
                riser(px, py, DOWN_TRACKS.add(target, px), tall=0.29)
        x += width
logic_half = x

# the on and op trunks reach their channel track
for side in (1, -1):
    trunk = side * X_TRUNK["on"]
    rect(METAL2, trunk - 0.1, UP_TRACKS.y["on"], trunk + 0.1, CORE_TRACKS.y[net("on", side)])
    via2(trunk, UP_TRACKS.add(net("on", side), trunk))

# Each trim group drops one riser to its control track, clear of every Metal2 riser that it
# passes beside; a group and its mirror image take mirrored places where both are free.
def clear(x, low, high):
    return all(abs(x - other) >= 0.45 or low > top_end + 0.5 or high < bottom_end - 0.5
               for other, bottom_end, top_end in taken)


def place_riser(control, columns, y_bar, x):
    taken.append((x, UP_TRACKS.y[control], y_bar))
    if x < columns[0] - 0.08 or x > columns[-1] + 0.08:
        rect(METAL1, min(x, columns[0]) - 0.105, y_bar - 0.145, max(x, columns[-1]) + 0.105, y_bar + 0.145)
    riser(x, y_bar, UP_TRACKS.add(control, x), tall=0.29)


trunk_ends = (UP_TRACKS.y["on"], CORE_TRACKS.y["CLK"])
taken += [(side * x, *trunk_ends) for x in X_TRUNK.values() for side in (1, -1)]
half = len(groups) // 2
for (control, columns, y_bar), (mirror, mirror_columns, _) in zip(groups[:half], groups[half:]):
    low, high = columns[0] - 0.25, columns[-1] + 0.25
    centre = (low + high) / 2
    candidates = sorted((round(low + step * 0.05, 3) for step in range(int((high - low) / 0.05) + 1)),
                        key=lambda x: abs(x - centre))
    ends = {name: (UP_TRACKS.y[name], y_bar) for name in (control, mirror)}
    x = next((x for x in candidates if clear(x, *ends[control]) and clear(-x, *ends[mirror])), None)
    if x is not None:
        place_riser(control, columns, y_bar, x)
        place_riser(mirror, mirror_columns, y_bar, -x)
        continue
    for name, group_columns, sign in ((control, columns, 1), (mirror, mirror_columns, -1)):
        x = next((sign * x for x in candidates if clear(sign * x, *ends[name])), None)
        if x is None:
            raise RuntimeError(f"no riser place for {name} under {group_columns[0]:g} to {group_columns[-1]:g}")
        place_riser(name, group_columns, y_bar, x)

UP_TRACKS.draw(mirrored=[("on", "op")] + [(f"addp{bit}", f"addn{bit}") for bit in range(4)]
               + [(f"dropp{bit}", f"dropn{bit}") for bit in range(4)])
extents = DOWN_TRACKS.draw(mirrored=[("onn", "opn"), ("onb", "opb"), ("DEC", "decb")])
for name in ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "DEC"):
    label(top, METAL3, name, extents[name][0], DOWN_TRACKS.y[name])

# supplies: every rail is carried to Metal2 straps at both ends
X_VSS = logic_half + 1.0
X_VDDA = X_VSS + 0.8
for y in (Y_VSS, Y_TRIM_TAP, Y_LOGIC):
    rect(METAL1, -X_VSS - 0.2, y - 0.22, X_VSS + 0.2, y + 0.22)
    for side in (1, -1):
        via1(side * X_VSS, y, pad=0.4, tall=0.29)
for y in (Y_VDDA, Y_LOGIC + 3.78):
    rect(METAL1, -X_VDDA - 0.2, y - 0.22, X_VDDA + 0.2, y + 0.22)
    for side in (1, -1):
        via1(side * X_VDDA, y, pad=0.4, tall=0.29)
for side in (1, -1):
    rect(METAL2, side * X_VSS - 0.2, Y_LOGIC, side * X_VSS + 0.2, Y_VSS)
    rect(METAL2, side * X_VDDA - 0.2, Y_LOGIC + 3.78, side * X_VDDA + 0.2, Y_VDDA)
label(top, METAL1, "VSS", 0, Y_VSS)
label(top, METAL1, "VDDA", 0, Y_VDDA)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")
