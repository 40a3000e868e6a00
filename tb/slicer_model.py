"""Slicer decisions from the filter model, and the seven-bit codes that a search may end at."""

import math
import random

TONE_V = 0.030
TOP_CODE = 127
CODES = range(1, TOP_CODE + 1)
LOCK_Q = 5
FLOOR_V = 50e-6


class Filter:
    """A corner's tone samples and envelope decay, cached for each code, Q and reference."""

    def __init__(self, corner, amplitude=TONE_V):
        self.corner = corner
        self.amplitude = amplitude
        self._samples = {}
        self._decays = {}

    def sample(self, code, q, f_ref):
        """Tone part of the slicer input at REF's rising edge, in the steady state."""
        key = (code, q, f_ref)
        if key not in self._samples:
            self._samples[key] = self.corner.edge_sample(code, q, f_ref, self.amplitude)
        return self._samples[key]

    def decay(self, code, q, f_ref):
        """Part of an envelope step left after half a REF period."""
        key = (code, q, f_ref)
        if key not in self._decays:
            self._decays[key] = self.corner.settling(code, q, 0.5, f_ref)
        return self._decays[key]

    def noise(self, q):
        if q not in self.corner.noise_v:
            raise KeyError(f"no noise figure at Q {q}")
        return self.corner.noise_v[q]

    def lock_samples(self, f_ref):
        return [self.sample(code, LOCK_Q, f_ref) for code in CODES]


class Slicer:
    """One part's slicer on the filter's bandpass output against one reference."""

    def __init__(self, filter_model, slicer, offset_v, f_ref, seed, tone_reaches_filter=True):
        self.filter = filter_model
        self.slicer = slicer
        self.offset_v = offset_v
        self.f_ref = f_ref
        self.random = random.Random(seed)
        self.tone_reaches_filter = tone_reaches_filter
        self.envelope = 0.0

    def advance(self, code, q, tone):
        """Half a REF period with this code, Q and tone request, as a first-order envelope."""
        target = self.filter.sample(code, q, self.f_ref) if tone and self.tone_reaches_filter else 0.0
        self.envelope = target + (self.envelope - target) * self.filter.decay(code, q, self.f_ref)

    def input_v(self, rising, q, trim):
        """Slicer input at an evaluation edge; the tone is inverted at REF's falling edge."""
        tone = self.envelope if rising else -self.envelope
        noise = self.random.gauss(0.0, self.filter.noise(q))
        return tone + self.offset_v + self.slicer.trim_v(trim) + noise

    def decide(self, rising, q, trim):
        return self.input_v(rising, q, trim) > 0.0

    def residual_v(self, trim):
        return self.offset_v + self.slicer.trim_v(trim)


def part_offset(sigma_v, part):
    return random.Random(f"part {part}").gauss(0.0, sigma_v)


def zero_phase_codes(samples):
    """Codes a search may end at, and whether range_err is due, from the Q-5 samples at codes 1 to 127.

    A trial below the zero-phase code reads lag (negative) and one above it reads lead, so the codes
    on either side of the one sign change are accepted. Samples under FLOOR_V carry no sign: far
    from resonance Gm1's feedthrough leaves a few uV of either sign at the lowest codes, and a
    sample that small at the crossing may read either way, so the codes around it are accepted too.
    A reference outside the range gives no sign change, and the search must then stop at the end
    stop and flag the range.
    """
    if len(samples) != len(CODES):
        raise ValueError(f"{len(samples)} samples, expected {len(CODES)}")
    if not all(math.isfinite(value) for value in samples):
        raise ValueError("non-finite sample")
    signed = [(code, value > 0.0) for code, value in zip(CODES, samples) if abs(value) >= FLOOR_V]
    if not signed:
        raise ValueError("every sample under the floor")
    changes = [index for index in range(len(signed) - 1) if signed[index][1] != signed[index + 1][1]]
    if not changes:
        return ({CODES[0]}, True) if signed[0][1] else ({CODES[-1]}, True)
    if len(changes) > 1 or signed[changes[0]][1]:
        raise ValueError(f"no single lag-to-lead crossing (changes after codes {[signed[i][0] for i in changes]})")
    below, above = signed[changes[0]][0], signed[changes[0] + 1][0]
    return set(range(below, above + 1)), False


def tolerance_codes(samples, accepted, residual_v, noise_v):
    """Codes one outside the accepted pair that a part's residual offset after trim, and noise, can reach.

    The trim leaves up to a step of offset, and a code whose tone sample lies within that residual
    plus three noise sigmas of zero may read either way. The lock then moves one code past that
    side of the pair.
    """
    low, high = min(accepted), max(accepted)
    margin = 3 * noise_v
    codes = set()
    if low > CODES[0] and samples[low - CODES[0]] + residual_v > -margin:
        codes.add(low - 1)
    if high < CODES[-1] and samples[high - CODES[0]] + residual_v < margin:
        codes.add(high + 1)
    return codes
