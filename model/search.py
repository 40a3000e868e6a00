"""The search of rtl/duitune_ctrl.sv run on the model, over a fixed-seed draw of slicer offsets.

Each vote is the sign of the slicer input at REF's rising edge: the tone's part from the model,
with the envelope still settling from the previous trial, plus the part's offset, the trim and
the noise that .noise gives at the slicer input. Each code step also decides once at REF's falling
edge, where the tone is inverted and the offset is not, and a search whose steps at Q 5 never
see the two disagree keeps the held code and trim.
"""

import csv
import json
import math
import random
import re
import subprocess
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from duitune_model import CODES, Q_SETTINGS, TOP_CODE, Slicer, load

TRIM_CODE = 64
RESET_CODE = 64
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

    def _steady(self, code, q, tone_on, falling=False):
        """Steady slicer input at REF's rising edge, or at its falling edge half a period later."""
        if not tone_on:
            return 0.0
        t = self.tone
        turn = math.pi if falling else 0.0
        harmonics = tuple((order, relative, angle + order * turn) for order, relative, angle in t.harmonics)
        return self.corner.edge_sample(code, q, self.f_ref, t.amplitude, t.phase + turn, harmonics)

    def _decay(self, code, q, cycles):
        return self.corner.settling(code, q, cycles, self.f_ref)


class Part:
    """One filter and slicer: a corner's model with one drawn offset and its own noise."""

    def __init__(self, corner, slicer, offset_v, f_ref, tone=Tone(), seed=1, tones=None,
                 held=RESET_CODE, held_trim=0):
        self.corner, self.slicer, self.offset_v = corner, slicer, offset_v
        self.tones = tones or Tones(corner, f_ref, tone)
        self.random = random.Random(seed)
        self.held, self.held_trim = held, held_trim
        self.previous = (0.0, 0.0)
        self.votes = 0
        self.fall_lead = None

    def noise(self, q):
        table = self.corner.noise_v
        return table[q] if q in table else table[min(table, key=lambda s: abs(s - q))]

    def level(self, steady, start, q, cycles, trim, code):
        envelope = steady + (start - steady) * self.tones.decay(code, q, cycles)
        return envelope + self.offset_v + self.slicer.trim_v(trim) + self.random.gauss(0, self.noise(q))

    def trial(self, code, q, wait, trim, tone_on, early=True):
        """Majority of the votes after the settling wait; True where the slicer reads high.

        A code step (early) also decides once on REF's falling edge, 1.5 cycles before its first
        vote, into fall_lead, and stops after two votes that agree; the trim steps take three votes.
        """
        rising = self.tones.steady(code, q, tone_on)
        start, fall_start = self.previous
        if early:
            falling = self.tones.steady(code, q, tone_on, True)
            self.fall_lead = self.level(falling, fall_start, q, wait - 1.5, trim, code) > 0
            self.previous = (rising, falling)
        else:
            self.previous = (rising, 0.0)

        votes = []
        for vote in range(VOTES):
            votes.append(self.level(rising, start, q, wait + vote, trim, code) > 0)
            if early and len(votes) == 2 and votes[0] == votes[1]:
                break
        self.votes += len(votes)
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

        # a tone turns the falling edge's decision against the rising edges'; an offset does not
        seen = False

        def fine_trial(code):
            nonlocal seen
            lead = self.trial(code, FINE_Q, FINE_WAIT, short, True)
            seen |= self.fall_lead != lead
            return lead

        base = max(upper - WINDOW_BELOW, 0)
        fine = 0
        for probe in WINDOW_PROBES:
            if not fine_trial(base + (fine | probe)):
                fine |= probe
        approx = base + fine
        if approx == TOP_CODE:
            return self.result(TOP_CODE, trim, True, seen)

        # repair by one code at Q 5
        one_sided = approx == 0
        approx = max(approx, 1)
        trial = approx + (approx & 1)
        lead = fine_trial(trial)
        return self.result(trial - lead, trim, one_sided, seen)

    def result(self, code, trim, range_err, seen):
        """The search's result, or the held code and trim with range_err where no tone was seen."""
        if not seen:
            return Result(self.held, self.held_trim, True)
        return Result(code, trim, range_err)


def zero_phase_code(corner, f_ref, q=5, tone=Tone()):
    """Highest code whose slicer input at its sampling instant is not above zero, 0 where none is."""
    below = [code for code in CODES
             if corner.edge_sample(code, q, f_ref, tone.amplitude, tone.phase, tone.harmonics) <= 0]
    return max(below, default=0)


def f0_error_pct(corner, code, f_ref):
    return (corner.f0(code) / f_ref - 1) * 100


def yield_share(corner, slicer, f_ref, parts, seed, trimmed=True, tone=Tone(), window_pct=12.0):
    """Share of parts whose final f0 lies within the window, and the worst error seen."""
    inside = part_errors(corner, slicer, f_ref, parts, seed, trimmed, tone)
    return sum(abs(error) <= window_pct for error in inside) / parts, max(abs(error) for error in inside)


def part_errors(corner, slicer, f_ref, parts, seed, trimmed=True, tone=Tone()):
    """f0 error in % of each part of the draw; part k has the same offset and noise at every reference."""
    draw = random.Random(seed)
    tones = Tones(corner, f_ref, tone)
    errors = []
    for index in range(parts):
        part = Part(corner, slicer, draw.gauss(0, slicer.sigma_v), f_ref, seed=seed * 100003 + index, tones=tones)
        errors.append(f0_error_pct(corner, part.search(trimmed).code, f_ref))
    return errors


@dataclass
class GridYield:
    share: float
    lowest_share: float
    lowest_ref: float
    worst_pct: float
    worst_ref: float


def grid_yield(corner, slicer, references, parts, seed, tone=Tone(), window_pct=12.0):
    """Share of trimmed parts within the window at every reference, the lowest share at any one
    reference, and the worst error, each with its reference."""
    everywhere = [True] * parts
    lowest, worst = (2.0, 0.0), (-1.0, 0.0)
    for f_ref in references:
        errors = part_errors(corner, slicer, f_ref, parts, seed, tone=tone)
        inside = [abs(error) <= window_pct for error in errors]
        everywhere = [a and b for a, b in zip(everywhere, inside)]
        lowest = min(lowest, (sum(inside) / parts, f_ref))
        worst = max(worst, max((abs(error), f_ref) for error in errors))
    return GridYield(sum(everywhere) / parts, *lowest, *worst)


def trim_residual_rms(corner, slicer, parts, seed):
    draw = random.Random(seed)
    residuals = [Part(corner, slicer, draw.gauss(0, slicer.sigma_v), 1e6, seed=seed * 100003 + index)
                 .trim_search_residual() for index in range(parts)]
    return math.sqrt(sum(r * r for r in residuals) / parts)


def in_range(corner, f_ref):
    return corner.f0(1) <= f_ref <= corner.f0(TOP_CODE)


def zero_sample_reference(corner, code, q=FINE_Q, tone=Tone()):
    """The reference at which a code's trial at Q q samples zero, by bisection around its f0; None
    where the sample keeps one sign."""
    def sample(f_ref):
        return corner.edge_sample(code, q, f_ref, tone.amplitude, tone.phase, tone.harmonics)

    low, high = corner.f0(code, q) * 0.7, corner.f0(code, q) * 1.4
    if not sample(low) > 0 > sample(high):
        return None
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if sample(middle) > 0 else (low, middle)
    return (low + high) / 2


def reference_grid(corner, low=2e6, high=10e6, divisions=4, also=REFERENCES):
    """References from low to high that hold every code boundary: just below and above each code's
    f0 and the reference where its trial at Q 5 samples zero, evenly between neighbouring codes'
    f0, and the references in also."""
    f0 = [corner.f0(code) for code in CODES]
    grid = {low, high, *also}
    for below, above in zip(f0, f0[1:]):
        grid.update((below * (1 + 1e-4), above * (1 - 1e-4)))
        grid.update(below + (above - below) * k / divisions for k in range(1, divisions))
    for code in CODES:
        if low * 0.8 < corner.f0(code) < high * 1.25:
            boundary = zero_sample_reference(corner, code)
            if boundary:
                grid.update((boundary * (1 - 1e-4), boundary * (1 + 1e-4)))
    return sorted(f for f in grid if low <= f <= high)


def lock_range(corner, slicer, references, seed=SEED, tone=Tone()):
    """(reference, final code, f0 error in %) of a trimmed part without offset at each reference,
    and on either side of each reference where its code changes, found by bisection to 1e-6."""
    def code_at(f_ref):
        return Part(corner, slicer, 0.0, f_ref, tone, seed=seed).search().code

    codes = {f_ref: code_at(f_ref) for f_ref in references}
    kept = set(references)
    changes = [(below, above) for below, above in zip(references, references[1:]) if codes[below] != codes[above]]
    while changes:
        low, high = changes.pop()
        if high / low - 1 <= 1e-6:
            kept.update((low, high))
            continue
        middle = (low + high) / 2
        codes[middle] = code_at(middle)
        changes += [(f, g) for f, g in ((low, middle), (middle, high)) if codes[f] != codes[g]]
    return [(f_ref, codes[f_ref], f0_error_pct(corner, codes[f_ref], f_ref)) for f_ref in sorted(kept)]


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


def load_runs(model_run, slicer_run):
    """Corners from a model bench run, each with the trim step and commit that bench recorded, and
    the offset sigma from the slicer bench's mismatch run."""
    corners, steps, commits = {}, {}, {}
    for path in sorted((Path(model_run) / "spec/model").glob("*/model_params.json")):
        record = json.loads(path.read_text())
        corners[path.parent.name] = load(path)
        steps[path.parent.name] = float(record["sampling"]["trim_step_v"])
        commits[path.parent.name] = str(record["commit"])
    if "tt" not in corners:
        raise ValueError(f"{model_run}: no model_params.json at tt under spec/model")
    sigma_v, samples = offset_sigma(read_values(Path(slicer_run) / "spec/values.csv", "slicer_offset"))
    slicers = {name: Slicer(sigma_v=sigma_v, residual_sigma_v=0.0, trim_step_v=steps[name]) for name in corners}
    return corners, slicers, samples, commits


def commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                               cwd=Path(__file__).resolve().parent, capture_output=True, text=True)
    return described.stdout.strip() or "unknown"


def phase_tolerance(worst_by_skew, window_pct=12.0):
    """The widest run of skews around zero whose worst error stays within the window, or None."""
    skews = sorted(worst_by_skew)
    if worst_by_skew.get(0, window_pct + 1) > window_pct:
        return None
    low = high = skews.index(0)
    while low > 0 and worst_by_skew[skews[low - 1]] <= window_pct:
        low -= 1
    while high < len(skews) - 1 and worst_by_skew[skews[high + 1]] <= window_pct:
        high += 1
    return skews[low], skews[high]


def main(model_run, slicer_run):
    corners, slicers, samples, commits = load_runs(model_run, slicer_run)
    print(f"search at commit {commit()} on the model bench run {model_run} ("
          + ", ".join(f"{name} commit {described}" for name, described in commits.items()) + ")")
    print(f"slicer offset sigma {slicers['tt'].sigma_v * 1e3:.2f} mV from {samples} mismatch samples at tt "
          f"in {slicer_run}")

    print("\nf0 (MHz) at every code, Q 5")
    print("code " + " ".join(f"{name:>10}" for name in corners))
    for code in CODES:
        print(f"{code:4d} " + " ".join(f"{c.f0(code) / 1e6:10.4f}" for c in corners.values()))

    print("\nQ at each setting, code nearest 5 MHz")
    for name, c in corners.items():
        code = c.code_nearest(5e6)
        print(f"{name:>10} code {code:3d} " + " ".join(f"Q{q}={c.quality(code, q):.2f}" for q in Q_SETTINGS))

    # the grid holds the references on either side of each code change of a part without offset
    grids = {name: [f_ref for f_ref, _, _ in lock_range(c, slicers[name], reference_grid(c))]
             for name, c in corners.items()}
    print(f"\nreference grid from 2 to 10 MHz: {', '.join(f'{name} {len(g)} references' for name, g in grids.items())}")

    print(f"\nsearch yield within +-12 %, {PARTS} parts, seed {SEED}")
    for name, c in corners.items():
        slicer = slicers[name]
        print(f"{name:>10} trim step {slicer.trim_step_v * 1e3:.3f} mV, residual rms after trim "
              f"{trim_residual_rms(c, slicer, 200, SEED) * 1e3:.3f} mV, sampling instant "
              f"{c.sample_delay_s * 1e9:.2f} ns")
        for f_ref in REFERENCES:
            note = "" if in_range(c, f_ref) else (f"  outside this corner's range {c.f0(1) / 1e6:.2f} to "
                                                  f"{c.f0(TOP_CODE) / 1e6:.2f} MHz")
            untrimmed = yield_share(c, slicer, f_ref, PARTS, SEED, trimmed=False)
            trimmed = yield_share(c, slicer, f_ref, PARTS, SEED, trimmed=True)
            print(f"{name:>10} {f_ref / 1e6:4.0f} MHz  untrimmed {untrimmed[0] * 100:6.2f} % (worst {untrimmed[1]:5.1f} %)"
                  f"  trimmed {trimmed[0] * 100:6.2f} % (worst {trimmed[1]:5.1f} %){note}")
        over = grid_yield(c, slicer, grids[name], PARTS, SEED)
        print(f"{name:>10} grid   trimmed {over.share * 100:6.2f} % within at every reference; lowest share "
              f"{over.lowest_share * 100:.2f} % at {over.lowest_ref / 1e6:.4f} MHz; worst {over.worst_pct:.1f} % "
              f"at {over.worst_ref / 1e6:.4f} MHz")

    print("\nworst f0 error (%) over the grid against the tone's phase skew to REF, zero offset, trimmed")
    print("skew_deg " + " ".join(f"{name + ' sine':>16} {name + ' square':>16}" for name in corners))
    worst = {"sine": {}, "square": {}}
    square_misses = []
    for skew in SKEWS_DEG:
        phase = math.radians(skew)
        cells = []
        for name, c in corners.items():
            for shape, tone in (("sine", Tone(phase=phase)), ("square", Tone.square(phase=phase))):
                found = lock_range(c, slicers[name], grids[name], tone=tone)
                error = max(abs(e) for _, _, e in found)
                worst[shape][skew] = max(worst[shape].get(skew, 0.0), error)
                if shape == "square" and skew == 0:
                    square_misses += [f_ref for f_ref, _, e in found if abs(e) > 12]
                cells.append(f"{error:16.2f}")
        print(f"{skew:8d} " + " ".join(cells))
    span = phase_tolerance(worst["sine"])
    print("phase tolerance of the sine tone: " + ("none" if span is None else
          f"{span[0]} to {span[1]} degrees within +-12 % at every corner and reference"))
    print("square tone in phase with REF: " + ("within +-12 % at every corner and reference" if not square_misses else
          f"within +-12 % at every corner above {max(square_misses) / 1e6:.3f} MHz"))

    print(f"\nshare of trimmed parts within +-12 % at every reference of the grid against tone amplitude, {PARTS} parts")
    lowest, unbroken = None, True
    for amplitude in sorted(AMPLITUDES, reverse=True):
        shares = [grid_yield(c, slicers[name], grids[name], PARTS, SEED, tone=Tone(amplitude)).share
                  for name, c in corners.items()]
        print(f"{amplitude * 2e3:5.0f} mVpp " + " ".join(f"{name} {s * 100:6.2f} %" for name, s in zip(corners, shares)))
        unbroken = unbroken and min(shares) == 1.0
        if unbroken:
            lowest = amplitude
    print("amplitude tolerance: " + ("none of the amplitudes" if lowest is None else
          f"every part at every corner and reference from {lowest * 2e3:.0f} mVpp up"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 model/search.py MODEL_RUN SLICER_RUN")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"Error: model search: {error}")
        sys.exit(1)
