"""Small-signal and decision model of the Duitune filter.

The two integrating nodes are solved as a differential two-node circuit. Each array is a
differential two-port whose admittances are a conductance and a capacitance. The seven-bit code
enables code[6:2] whole slices, the half slice with code[1] and the quarter slice with code[0], and
each array is the sum of its admittances at code 0 and the measured step of every enabled unit,
so the residual capacitance that switching leaves and the output conductance of enabled and
disabled slices both follow the code. With node 1 the bandpass output
and node 2 the gyrator node,

    f0 = sqrt(gm3 gm4 + G1 G2) / (2 pi sqrt(C1 C2))        ~ N gu / (2 pi sqrt(C1 C2))
    Q  = sqrt(C1 / C2) N gu / (Gm2 + Gloss)
    A0 = Gm1 / (Gm2 + Gloss)

but f0, Q and the centre gain below come from the full response, which also carries Gm1's
feedthrough and the arrays' reverse capacitance.
"""

import cmath
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from tuning_post import peak_frequency, quality_factor  # noqa: E402

SLICES = 31
TOP_CODE = 127
CODES = range(1, TOP_CODE + 1)
SOURCE_OHM = 5e3
Q_SETTINGS = (1, 2, 3, 5, 10)
QSEL_SETTING = {0b00001: 1, 0b00010: 2, 0b00100: 3, 0b01000: 5, 0b10000: 10}


@dataclass(frozen=True)
class Admittance:
    g: float
    c: float

    def at(self, s):
        return self.g + s * self.c

    def __add__(self, other):
        return Admittance(self.g + other.g, self.c + other.c)

    def scaled(self, k):
        return Admittance(k * self.g, k * self.c)


@dataclass(frozen=True)
class TwoPort:
    """Differential admittances: current into a port is (iP - iN)/2, its voltage vP - vN."""

    y11: Admittance
    y12: Admittance
    y21: Admittance
    y22: Admittance

    def __add__(self, other):
        return TwoPort(self.y11 + other.y11, self.y12 + other.y12, self.y21 + other.y21, self.y22 + other.y22)

    def scaled(self, k):
        return TwoPort(self.y11.scaled(k), self.y12.scaled(k), self.y21.scaled(k), self.y22.scaled(k))


def slices(code):
    """Whole, half and quarter slices that a seven-bit code enables."""
    return code >> 2, (code >> 1) & 1, code & 1


@dataclass(frozen=True)
class Array:
    """An array at code 0 (every slice on its dummy) and what a whole, the half and the quarter slice add."""

    off: TwoPort
    step: TwoPort
    half_step: TwoPort
    quarter_step: TwoPort

    @classmethod
    def from_codes(cls, at_zero, at_full, half, quarter):
        less = at_zero.scaled(-1)
        return cls(at_zero, (at_full + less).scaled(1 / SLICES), half + less, quarter + less)

    def at(self, code):
        whole, half, quarter = slices(code)
        return (self.off + self.step.scaled(whole) + self.half_step.scaled(half)
                + self.quarter_step.scaled(quarter))

    @property
    def gu(self):
        """Transconductance of one slice, positive for a non-inverting slice."""
        return self.step.y21.g


@dataclass(frozen=True)
class Slicer:
    """Input-referred offset spread before and after trim, and the trim step."""

    sigma_v: float
    residual_sigma_v: float
    trim_step_v: float

    def trim_v(self, trim):
        """Magnitude trim[3:0] in steps, added to the input for trim[4] = 0 and taken off for 1."""
        magnitude = trim & 0b1111
        return (1 if trim & 0b10000 == 0 else -1) * magnitude * self.trim_step_v


@dataclass(frozen=True)
class Corner:
    name: str
    gm1: dict
    gm2: dict
    gm3: Array
    gm4: Array
    node1: Admittance
    node2: Admittance
    noise_v: dict
    sample_delay_s: float
    memo: dict = field(default_factory=dict, compare=False, repr=False)

    def remembered(self, key, compute):
        if key not in self.memo:
            self.memo[key] = compute()
        return self.memo[key]

    def node_matrix(self, code, q):
        """Admittances of nodes 1 and 2, and the transadmittance from the input into node 1.

        Array ports map onto the nodes as the biquad wires them: Gm1 from the input to node 1,
        Gm2 from node 1 back to itself with its output reversed, Gm3 from node 1 to node 2 and Gm4
        from node 2 back to node 1, reversed.
        """
        a1, a2 = self.gm1[q].at(code), self.gm2[q].at(code)
        a3, a4 = self.gm3.at(code), self.gm4.at(code)
        minus = lambda admittance: admittance.scaled(-1)
        y11 = (self.node1 + a1.y22 + a2.y11 + minus(a2.y12) + minus(a2.y21) + a2.y22
               + a3.y11 + a4.y22)
        y12 = a3.y12 + minus(a4.y21)
        y21 = a3.y21 + minus(a4.y12)
        y22 = self.node2 + a3.y22 + a4.y11
        return (y11, y12, y21, y22), minus(a1.y21)

    def response(self, code, q, frequency):
        """Node 1, the bandpass output, over the input, both differential."""
        s = 2j * math.pi * frequency
        (y11, y12, y21, y22), drive = self.node_matrix(code, q)
        y11, y12, y21, y22 = (y.at(s) for y in (y11, y12, y21, y22))
        return drive.at(s) * y22 / (y11 * y22 - y12 * y21)

    def tone_response(self, code, q, frequency, source_ohm=SOURCE_OHM):
        """Node 1 over a tone source of source_ohm a side, which Gm1's input admittance loads."""
        s = 2j * math.pi * frequency
        divider = 1 / (1 + 2 * source_ohm * self.gm1[q].at(code).y11.at(s))
        return divider * self.response(code, q, frequency)

    def f0_estimate(self, code, q=5):
        """sqrt(G11 G22 - G12 G21) / (2 pi sqrt(C1 C2)), the gyrator and loss terms over the node capacitances."""
        (y11, y12, y21, y22), _ = self.node_matrix(code, q)
        gyrator = y11.g * y22.g - y12.g * y21.g
        if gyrator <= 0 or y11.c <= 0 or y22.c <= 0:
            raise ValueError(f"{self.name}: no resonance at code {code}")
        return math.sqrt(gyrator / (y11.c * y22.c)) / (2 * math.pi)

    def grid(self, code, q, span, points):
        centre = self.f0_estimate(code, q)
        frequencies = [centre * math.exp(span * (2 * k / (points - 1) - 1)) for k in range(points)]
        return frequencies, [abs(self.response(code, q, f)) for f in frequencies]

    def f0(self, code, q=5):
        """Peak of |H|: a wide grid around the estimate finds the largest sample, a fine one refines it."""
        return self.remembered(("f0", code, q), lambda: self._f0(code, q))

    def _f0(self, code, q):
        frequencies, magnitudes = self.grid(code, q, span=1.0, points=201)
        top = frequencies[max(range(len(magnitudes)), key=magnitudes.__getitem__)]
        fine = [top * math.exp(0.03 * (2 * k / 60 - 1)) for k in range(61)]
        return peak_frequency(fine, [abs(self.response(code, q, f)) for f in fine])

    def quality(self, code, q):
        return self.remembered(("quality", code, q),
                               lambda: quality_factor(*self.grid(code, q, span=1.5, points=601)))

    def centre_gain(self, code, q):
        return abs(self.response(code, q, self.f0(code, q)))

    def code_nearest(self, frequency):
        """f0 is near proportional to the code, so the code is placed from f0 at the top code and its neighbours compared."""
        guess = min(max(round(TOP_CODE * frequency / self.f0(TOP_CODE)), 1), TOP_CODE)
        candidates = range(max(guess - 3, 1), min(guess + 3, TOP_CODE) + 1)
        return min(candidates, key=lambda code: abs(self.f0(code) - frequency))

    def edge_sample(self, code, q, f_ref, amplitude, phase=0.0, harmonics=(), source_ohm=SOURCE_OHM):
        """Slicer input at its sampling instant, sample_delay_s after REF's rising edge, in the steady
        state, for a tone amplitude*sin(w t + phase).

        harmonics lists (order, amplitude relative to the fundamental, phase) of the tone's other
        components. The tone comes through source_ohm a side.
        """
        total = 0.0
        for order, relative, angle in ((1, 1.0, phase), *harmonics):
            h = self.tone_response(code, q, order * f_ref, source_ohm)
            late = 2 * math.pi * order * f_ref * self.sample_delay_s
            total += amplitude * relative * abs(h) * math.sin(angle + cmath.phase(h) + late)
        return total

    def settling(self, code, q, cycles, f_ref):
        """Part of a step in the tone's envelope left after a number of REF cycles, exp(-pi f0 t / Q)."""
        return math.exp(-math.pi * self.f0(code, q) / self.quality(code, q) * cycles / f_ref)


def two_port(record):
    return TwoPort(*(Admittance(*map(float, record[name])) for name in ("y11", "y12", "y21", "y22")))


def array(record):
    return Array.from_codes(*(two_port(record[name]) for name in ("code0", "code31", "half", "quarter")))


def load(path):
    """A corner's parameters as the model bench writes them; a missing or garbled entry raises."""
    return from_record(json.loads(Path(path).read_text()))


def from_record(record):
    return Corner(
        name=str(record["corner"]),
        gm1={q: array(record["gm1"][f"q{q}"]) for q in Q_SETTINGS},
        gm2={q: array(record["gm2"][f"q{q}"]) for q in Q_SETTINGS},
        gm3=array(record["gm3"]),
        gm4=array(record["gm4"]),
        node1=Admittance(*map(float, record["node1"])),
        node2=Admittance(*map(float, record["node2"])),
        noise_v={int(q): float(v) for q, v in record["noise_v"].items()},
        sample_delay_s=float(record["sample_delay_s"]),
    )


def load_slicer(record):
    return Slicer(*(float(record[name]) for name in ("sigma_v", "residual_sigma_v", "trim_step_v")))
