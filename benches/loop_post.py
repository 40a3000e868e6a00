"""Locked centre frequency and wake-up time from the loop bench's waveform.

The ring-down is timed only once its envelope is below 5 mV, where the transconductors are linear,
and the damped frequency is corrected to the natural one with the measured decay.
"""

import math
from pathlib import Path

from wrdata import read_rows, run

CODE_BITS = ("c6", "c5", "c4", "c3", "c2", "c1", "c0")
COLUMNS = ("bp", "cm", "in", "gate", "en", "done", "range") + CODE_BITS
RING_START_V = 5e-3
RING_FLOOR_V = 0.2e-3
GAIN_DB = 1.0
CM_V = 10e-3
LOGIC_HIGH_V = 0.5
# the logic drops its tone request on the edge that raises done
DONE_SLACK_S = 20e-9
# the held code replaces the last trial on that same edge, so it is read half a REF period later
CODE_READ_S = 100e-9


def read_wave(path, columns=COLUMNS):
    rows = read_rows(path, 1 + len(columns), least=100)
    wave = {"time": [r[0] for r in rows]}
    for i, name in enumerate(columns, 1):
        wave[name] = [r[i] for r in rows]
    return wave


def edges(times, values, level, rising):
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * a / (a - b))
    return found


def zero_crossings(times, values):
    """Both directions, by linear interpolation."""
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1], values[i]
        if (a < 0 <= b) or (a >= 0 > b):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * a / (a - b))
    return found


def half_cycle_peaks(times, values, crossings):
    """(time, |peak|) of each whole half-cycle between successive crossings."""
    peaks, j = [], 0
    for start, stop in zip(crossings, crossings[1:]):
        best = None
        while j < len(times) and times[j] < start:
            j += 1
        k = j
        while k < len(times) and times[k] <= stop:
            if best is None or abs(values[k]) > best[1]:
                best = (times[k], abs(values[k]))
            k += 1
        if best is not None:
            peaks.append(best)
    return peaks


def fit_line(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def extremes(values):
    """Values at the local extremes, where the slope changes sign."""
    found = []
    for i in range(1, len(values) - 1):
        if (values[i] - values[i - 1]) * (values[i + 1] - values[i]) < 0:
            found.append(values[i])
    return found


def settled_level(values):
    """DC level under a decaying oscillation.

    Successive extremes e0, e1, e2 of a damped sine on a level D shrink by a constant ratio about D,
    so D = (e0*e2 - e1^2)/(e0 + e2 - 2*e1). The median over every triple between 0.5 and 10 mV of
    swing is taken.
    """
    peaks = extremes(values)
    levels = []
    for e0, e1, e2 in zip(peaks, peaks[1:], peaks[2:]):
        swing = abs(e1 - e0)
        curvature = e0 + e2 - 2 * e1
        if 0.5e-3 <= swing <= 10e-3 and (e0 - e1) * (e2 - e1) > 0 and curvature != 0:
            levels.append((e0 * e2 - e1 * e1) / curvature)
    if len(levels) < 3:
        raise ValueError(f"only {len(levels)} swings of ring-down between 0.5 and 10 mV to find its level")
    levels.sort()
    return levels[len(levels) // 2]


def ring_down(times, values):
    """Natural frequency and Q of a decaying oscillation, from its part below RING_START_V.

    The oscillation may ride on a DC level of a few millivolts, which is removed first.
    """
    level = settled_level(values)
    values = [v - level for v in values]
    crossings = zero_crossings(times, values)
    peaks = half_cycle_peaks(times, values, crossings)
    first = next((i for i, (_, p) in enumerate(peaks) if p < RING_START_V), None)
    if first is None:
        raise ValueError("the ring-down never falls below 5 mV")
    used = [i for i in range(first, len(peaks)) if peaks[i][1] >= RING_FLOOR_V]
    if len(used) < 4 or used != list(range(first, first + len(used))):
        raise ValueError(f"only {len(used)} half-cycles of ring-down between 5 mV and {RING_FLOOR_V * 1e3:g} mV")
    edges_used = crossings[first:first + len(used) + 1]
    half_period, _ = fit_line(list(range(len(edges_used))), edges_used)
    decay, _ = fit_line([peaks[i][0] for i in used], [math.log(peaks[i][1]) for i in used])
    if decay >= 0:
        raise ValueError("the ring-down does not decay")
    alpha = -decay
    omega_d = math.pi / half_period
    omega_0 = math.hypot(omega_d, alpha)
    return omega_0 / (2 * math.pi), omega_0 / (2 * alpha)


def window(wave, start, stop):
    keep = [i for i, t in enumerate(wave["time"]) if start <= t <= stop]
    return [wave["time"][i] for i in keep], keep


def settle_time(wave, start, period):
    """Time after start from which the tone's amplitude stays within 1 dB and the common mode within 10 mV
    of their means over the last three periods."""
    times, keep = window(wave, start, wave["time"][-1])
    bp = [wave["bp"][i] for i in keep]
    cm = [wave["cm"][i] for i in keep]
    tail = [i for i, t in enumerate(times) if t >= times[-1] - 3 * period]
    peaks = half_cycle_peaks(times, bp, zero_crossings(times, bp))
    final_peaks = [p for t, p in peaks if t >= times[-1] - 3 * period]
    if len(final_peaks) < 4:
        raise ValueError("too few tone periods after wake-up")
    amplitude = sum(final_peaks) / len(final_peaks)
    level = sum(cm[i] for i in tail) / len(tail)
    last_bad, settled = settled_after(peaks, times, cm, amplitude, level, start)
    if last_bad >= times[-1] - 3 * period:
        raise ValueError("the output does not settle before the last three periods")
    return settled - start


def settled_after(peaks, times, cm, amplitude, level, start):
    """The last time at which a peak or the common mode is out of band, and the first peak after it."""
    low, high = amplitude * 10 ** (-GAIN_DB / 20), amplitude * 10 ** (GAIN_DB / 20)
    last_bad = start
    for t, p in peaks:
        if not low <= p <= high:
            last_bad = max(last_bad, t)
    for t, v in zip(times, cm):
        if abs(v - level) > CM_V:
            last_bad = max(last_bad, t)
    later = [t for t, _ in peaks if t > last_bad]
    return last_bad, (later[0] if later else last_bad)


def main(folder):
    wave = read_wave(Path(folder) / "loop_wave.txt")
    t, gate, en = wave["time"], wave["gate"], wave["en"]
    stop = edges(t, gate, 0.5, rising=False)[:1]
    power_down = [x for x in edges(t, en, LOGIC_HIGH_V, rising=False) if stop and x > stop[0]][:1]
    wake = [x for x in edges(t, en, LOGIC_HIGH_V, rising=True) if power_down and x > power_down[0]][:1]
    if not (stop and power_down and wake):
        raise ValueError("expected a tone stop, then a power-down, then a wake-up")
    done = edges(t, wave["done"], LOGIC_HIGH_V, rising=True)
    if not done or done[0] > stop[0] + DONE_SLACK_S:
        raise ValueError("the search had not finished when the tone stopped")

    tone_times, keep = window(wave, done[0] - 2e-6, stop[0])
    tone = zero_crossings(tone_times, [wave["in"][i] for i in keep])
    if len(tone) < 6:
        raise ValueError("no tone before the ring-down")
    half_period, _ = fit_line(list(range(len(tone))), tone)
    reference = 1 / (2 * half_period)

    index = max(i for i, x in enumerate(t) if x <= stop[0] + CODE_READ_S)
    code = sum(64 >> bit for bit, name in enumerate(CODE_BITS) if wave[name][index] > LOGIC_HIGH_V)
    ring_times, keep = window(wave, stop[0], power_down[0])
    f0, q = ring_down(ring_times, [wave["bp"][i] for i in keep])

    print(f"code_found = {code}")
    print(f"range_err = {int(wave['range'][index] > LOGIC_HIGH_V)}")
    print(f"search_done_us = {done[0] * 1e6:.3f}")
    print(f"ref_mhz = {reference / 1e6:.5f}")
    print(f"f0_mhz = {f0 / 1e6:.5f}")
    print(f"q_ring = {q:.3f}")
    print(f"f0_err_pct = {(f0 / reference - 1) * 100:.3f}")
    print(f"wake_us = {settle_time(wave, wake[0], 2 * half_period) * 1e6:.4f}")


if __name__ == "__main__":
    run(main, "loop_post")
