"""The search of rtl/duitune_ctrl.sv run on the model, over a fixed-seed draw of slicer offsets.

Each vote is the sign of the slicer input at REF's rising edge: the tone's part from the model,
with the envelope still settling from the previous trial, plus the part's offset, the trim and
the noise that .noise gives at the slicer input. The steps, settling waits, Q settings and repair
follow the RTL.
"""

import csv
import math
import random
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from duitune_model import CODES, Q_SETTINGS, TOP_CODE, Slicer, load

TRIM_CODE = 64
TONE_AMPLITUDE = 0.03
VOTES = 3
# (probe bit, Q setting, settling wait) of the upper bits
UPPER_STEPS = ((64, 1, 3), (32, 2, 4), (16, 2, 4))
# the steps at Q 5 search five bits again from 16 codes below the upper bits' result
WINDOW_BELOW = 16
WINDOW_PROBES = (16, 8, 4, 2, 1)
FINE_Q, FINE_WAIT = 5, 8
TRIM_SIGN_WAIT = 3
TRIM_BIT_WAIT = 1

REFERENCES = (2e6, 5e6, 10e6)
PARTS = 400
SEED = 7
SKEWS_DEG = tuple(range(-40, 45, 5))
AMPLITUDES = (0.0005, 0.001, 0.0025, 0.005, 0.015, 0.03, 0.045)


@dataclass(frozen=True)
class Tone:
    amplitude: float = TONE_AMPLITUDE
    phase: float = 0.0
    harmonics: tuple = ()

    @classmethod
    def square(cls, amplitude=TONE_AMPLITUDE, phase=0.0, orders=(3, 5, 7, 9, 11)):
        """A square tone whose fundamental has the given amplitude."""
        return cls(amplitude, phase, tuple((n, 1 / n, n * phase) for n in orders))


@dataclass
class Result:
    code: int
    trim: int
    range_err: bool


def one_step_short(trim):
    """The trim of the steps at Q 5, one step short of the trim found, which leaves the slicer
    reading as it read untrimmed by at least a step."""
    magnitude, sign = trim & 0b1111, trim & 0b10000
    return sign | (magnitude - 1) if magnitude else (sign ^ 0b10000) | 1


class Tones:
    """Steady slicer inputs and settling of one corner at one reference, shared by every part."""

    def __init__(self, corner, f_ref, tone=Tone()):
        self.corner, self.f_ref, self.tone = corner, f_ref, tone
        self.steady = lru_cache(maxsize=None)(self._steady)
        self.decay = lru_cache(maxsize=None)(self._decay)

    def _steady(self, code, q, tone_on):
        if not tone_on:
            return 0.0
        t = self.tone
        return self.corner.edge_sample(code, q, self.f_ref, t.amplitude, t.phase, t.harmonics)

    def _decay(self, code, q, cycles):
        return self.corner.settling(code, q, cycles, self.f_ref)


class Part:
    """One filter and slicer: a corner's model with one drawn offset and its own noise."""

    def __init__(self, corner, slicer, offset_v, f_ref, tone=Tone(), seed=1, tones=None):
        self.corner, self.slicer, self.offset_v = corner, slicer, offset_v
        self.tones = tones or Tones(corner, f_ref, tone)
        self.random = random.Random(seed)
        self.previous = 0.0
        self.votes = 0

    def noise(self, q):
        table = self.corner.noise_v
        return table[q] if q in table else table[min(table, key=lambda s: abs(s - q))]

    def trial(self, code, q, wait, trim, tone_on, early=True):
        """Majority of the votes after the settling wait; True where the slicer reads high.

        A code step (early) stops after two votes that agree, as the RTL does; the trim steps take three.
        """
        steady = self.tones.steady(code, q, tone_on)
        start = self.previous
        votes = []
        for vote in range(VOTES):
            envelope = steady + (start - steady) * self.tones.decay(code, q, wait + vote)
            level = envelope + self.offset_v + self.slicer.trim_v(trim) + self.random.gauss(0, self.noise(q))
            votes.append(level > 0)
            if early and len(votes) == 2 and votes[0] == votes[1]:
                break
        self.votes += len(votes)
        self.previous = steady
        return sum(votes) * 2 > len(votes)

    def trim_search(self):
        trim = (1 << 4) if self.trial(TRIM_CODE, 1, TRIM_SIGN_WAIT, 0, False, early=False) else 0
        for bit in (8, 4, 2, 1):
            if self.trial(TRIM_CODE, 1, TRIM_BIT_WAIT, trim | bit, False, early=False) == bool(trim & 16):
                trim |= bit
        return trim

    def trim_search_residual(self):
        return self.offset_v + self.slicer.trim_v(self.trim_search())

    def search(self, trimmed=True):
        trim = self.trim_search() if trimmed else 0
        short = one_step_short(trim)

        upper = 0
        for bit, q, wait in UPPER_STEPS:
            if not self.trial(upper | bit, q, wait, trim, True):
                upper |= bit

        base = max(upper - WINDOW_BELOW, 0)
        fine = 0
        for probe in WINDOW_PROBES:
            if not self.trial(base + (fine | probe), FINE_Q, FINE_WAIT, short, True):
                fine |= probe
        approx = base + fine
        if approx == TOP_CODE:
            return Result(TOP_CODE, trim, True)

        # repair by one code at Q 5
        one_sided = approx == 0
        approx = max(approx, 1)
        trial = approx + (approx & 1)
        lead = self.trial(trial, FINE_Q, FINE_WAIT, short, True)
        return Result(trial - lead, trim, one_sided)


def zero_phase_code(corner, f_ref, q=5, tone=Tone()):
    """Highest code whose slicer input at its sampling instant is not above zero, 0 where none is."""
    below = [code for code in CODES
             if corner.edge_sample(code, q, f_ref, tone.amplitude, tone.phase, tone.harmonics) <= 0]
    return max(below, default=0)


def f0_error_pct(corner, code, f_ref):
    return (corner.f0(code) / f_ref - 1) * 100


def yield_share(corner, slicer, f_ref, parts, seed, trimmed=True, tone=Tone(), window_pct=12.0):
    """Share of parts whose final f0 lies within the window, and the worst error seen."""
    draw = random.Random(seed)
    tones = Tones(corner, f_ref, tone)
    inside, worst = 0, 0.0
    for index in range(parts):
        part = Part(corner, slicer, draw.gauss(0, slicer.sigma_v), f_ref, seed=seed * 100003 + index, tones=tones)
        error = f0_error_pct(corner, part.search(trimmed).code, f_ref)
        inside += abs(error) <= window_pct
        worst = max(worst, abs(error))
    return inside / parts, worst


def trim_residual_rms(corner, slicer, parts, seed):
    draw = random.Random(seed)
    residuals = [Part(corner, slicer, draw.gauss(0, slicer.sigma_v), 1e6, seed=seed * 100003 + index)
                 .trim_search_residual() for index in range(parts)]
    return math.sqrt(sum(r * r for r in residuals) / parts)


def in_range(corner, f_ref):
    return corner.f0(1) <= f_ref <= corner.f0(TOP_CODE)


def lock_error(corner, slicer, f_ref, tone, offset_v=0.0):
    """f0 error of one trimmed part of the given offset, where the tone moves the result."""
    part = Part(corner, slicer, offset_v, f_ref, tone, seed=1)
    return f0_error_pct(corner, part.search().code, f_ref)


def reference_grid(corner, low=2e6, high=10e6, divisions=4):
    """References from low to high that hold every code boundary: just below and above each code's
    f0 and evenly between neighbouring codes."""
    f0 = [corner.f0(code) for code in CODES]
    grid = {low, high}
    for below, above in zip(f0, f0[1:]):
        grid.update((below * (1 + 1e-4), above * (1 - 1e-4)))
        grid.update(below + (above - below) * k / divisions for k in range(1, divisions))
    return sorted(f for f in grid if low <= f <= high)


def lock_range(corner, slicer, references, seed=SEED, tone=Tone()):
    """(reference, final code, f0 error in %) of a trimmed part without offset at each reference."""
    found = []
    for f_ref in references:
        code = Part(corner, slicer, 0.0, f_ref, tone, seed=seed).search().code
        found.append((f_ref, code, f0_error_pct(corner, code, f_ref)))
    return found


def read_values(path, row):
    """Values of one row in a signoff values.csv, by where they were measured; none fails."""
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row:
                found.setdefault(record["where"], []).append(float(record["value"]))
    if not found:
        raise ValueError(f"{path}: no values of row {row}")
    return found


def offset_sigma(by_where):
    """The slicer_offset row's sigma in volts and its sample count, from where it says 'sigma of N samples'."""
    for where, values in by_where.items():
        match = re.search(r"sigma of (\d+) samples", where)
        if match and len(values) == 1:
            samples = int(match.group(1))
            if samples < 10:
                raise ValueError(f"only {samples} slicer offset samples")
            return values[0] * 1e-3, samples
    raise ValueError(f"no sigma of the slicer offset among {list(by_where)}")


def load_runs(folder):
    """Corners from the model bench's run folders, the trim step from trim_range, the offset from slicer."""
    folder = Path(folder)
    corners = {}
    for path in sorted((folder / "filter/spec/model").glob("*/model_params.json")):
        corners[path.parent.name] = load(path)
    if "tt" not in corners:
        raise ValueError(f"{folder}: no model_params.json at tt under filter/spec/model")
    ranges = read_values(folder / "filter/spec/values.csv", "trim_range")
    sigma_v, samples = offset_sigma(read_values(folder / "slicer/spec/values.csv", "slicer_offset"))
    slicers = {}
    for name in corners:
        if name not in ranges:
            raise ValueError(f"trim_range has no value at {name}")
        slicers[name] = Slicer(sigma_v=sigma_v, residual_sigma_v=0.0, trim_step_v=min(ranges[name]) / 15 * 1e-3)
    return corners, slicers, samples


def main(folder):
    corners, slicers, samples = load_runs(folder)
    print(f"slicer offset sigma {slicers['tt'].sigma_v * 1e3:.2f} mV from {samples} mismatch samples at tt")

    print("\nf0 (MHz) at every code, Q 5")
    print("code " + " ".join(f"{name:>10}" for name in corners))
    for code in range(1, 32):
        print(f"{code:4d} " + " ".join(f"{c.f0(code) / 1e6:10.4f}" for c in corners.values()))

    print("\nQ at each setting, code nearest 5 MHz")
    for name, c in corners.items():
        code = c.code_nearest(5e6)
        print(f"{name:>10} code {code:2d} " + " ".join(f"Q{q}={c.quality(code, q):.2f}" for q in Q_SETTINGS))

    print(f"\nsearch yield within +-12 %, {PARTS} parts, seed {SEED}")
    for name, c in corners.items():
        slicer = slicers[name]
        print(f"{name:>10} trim step {slicer.trim_step_v * 1e3:.3f} mV, residual rms after trim "
              f"{trim_residual_rms(c, slicer, 200, SEED) * 1e3:.3f} mV")
        for f_ref in REFERENCES:
            note = "" if in_range(c, f_ref) else f"  outside this corner's range {c.f0(1) / 1e6:.2f} to {c.f0(31) / 1e6:.2f} MHz"
            untrimmed = yield_share(c, slicer, f_ref, PARTS, SEED, trimmed=False)
            trimmed = yield_share(c, slicer, f_ref, PARTS, SEED, trimmed=True)
            print(f"{name:>10} {f_ref / 1e6:4.0f} MHz  untrimmed {untrimmed[0] * 100:6.2f} % (worst {untrimmed[1]:5.1f} %)"
                  f"  trimmed {trimmed[0] * 100:6.2f} % (worst {trimmed[1]:5.1f} %){note}")

    print("\nf0 error (%) against the tone's phase skew to REF, zero offset, trimmed, 5 MHz")
    print("skew_deg " + " ".join(f"{name + ' sine':>14} {name + ' square':>14}" for name in corners))
    for skew in SKEWS_DEG:
        phase = math.radians(skew)
        cells = []
        for name, c in corners.items():
            for tone in (Tone(phase=phase), Tone.square(phase=phase)):
                cells.append(f"{lock_error(c, slicers[name], 5e6, tone):14.2f}")
        print(f"{skew:8d} " + " ".join(cells))

    print(f"\nsearch yield within +-12 % against tone amplitude, trimmed, 5 MHz, {PARTS} parts")
    for amplitude in AMPLITUDES:
        shares = [yield_share(c, slicers[name], 5e6, PARTS, SEED, tone=Tone(amplitude))[0]
                  for name, c in corners.items()]
        print(f"{amplitude * 2e3:5.0f} mVpp " + " ".join(f"{name} {s * 100:6.2f} %" for name, s in zip(corners, shares)))


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"Error: model search: {error}")
        sys.exit(1)
