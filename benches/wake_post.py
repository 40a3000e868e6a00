"""Wake-up time from the power-down floor and after 20 us of power-down, from the wake bench's
waveform at its own time points."""

from pathlib import Path

from loop_post import edges, read_wave, settled_after, zero_crossings
from wrdata import run

COLUMNS = ("bp", "cm", "en")
LOGIC_HIGH_V = 0.5
PERIOD = 200e-9

# the settled level is the mean over the last three periods of each wake-up's window, which must
# begin at least this long after the reported time
SETTLED_PERIODS = 3
SETTLED_AFTER_S = 1e-6


def peak(times, values, k):
    """|value| at the vertex of the parabola through samples k-1, k and k+1, on their own times."""
    (t0, t1, t2), (v0, v1, v2) = times[k - 1:k + 2], [abs(v) for v in values[k - 1:k + 2]]
    d01, d12, d02 = (v1 - v0) / (t1 - t0), (v2 - v1) / (t2 - t1), t2 - t0
    curve = (d12 - d01) / d02
    if curve >= 0:
        return v1
    slope = d01 - curve * (t0 + t1)
    vertex = -slope / (2 * curve)
    if not t0 <= vertex <= t2:
        return v1
    return max(v1, v0 + (vertex - t0) * (d01 + curve * (vertex - t1)))


def half_cycle_peaks(times, values):
    """(time of the largest sample, interpolated |peak|) of each whole half-cycle."""
    crossings = zero_crossings(times, values)
    peaks, j = [], 0
    for start, stop in zip(crossings, crossings[1:]):
        while j < len(times) and times[j] < start:
            j += 1
        inside = [k for k in range(j, len(times)) if times[k] <= stop] if j < len(times) else []
        if not inside:
            continue
        k = max(inside, key=lambda i: abs(values[i]))
        if 0 < k < len(times) - 1:
            peaks.append((times[k], peak(times, values, k)))
    return peaks


def settle_time(wave, start, stop, period=PERIOD):
    """Time after start from which the tone's amplitude stays within 1 dB and the common mode within
    10 mV of their means over the last three periods before stop."""
    keep = [i for i, t in enumerate(wave["time"]) if start <= t <= stop]
    times = [wave["time"][i] for i in keep]
    bp = [wave["bp"][i] for i in keep]
    cm = [wave["cm"][i] for i in keep]
    settled_from = times[-1] - SETTLED_PERIODS * period
    peaks = half_cycle_peaks(times, bp)
    final = [p for t, p in peaks if t >= settled_from]
    if len(final) < 4:
        raise ValueError("too few tone periods after wake-up")
    amplitude = sum(final) / len(final)
    tail = [v for t, v in zip(times, cm) if t >= settled_from]
    level = sum(tail) / len(tail)
    _, settled = settled_after(peaks, times, cm, amplitude, level, start)
    if settled > settled_from - SETTLED_AFTER_S:
        raise ValueError("the output does not settle well before its settled level is read")
    return settled - start, level


def level_before(wave, when, span=100e-9):
    """Mean common mode over the span before when."""
    values = [v for t, v in zip(wave["time"], wave["cm"]) if when - span <= t < when]
    if not values:
        raise ValueError("no samples before a wake-up")
    return sum(values) / len(values)


def main(folder):
    wave = read_wave(Path(folder) / "wake_wave.txt", COLUMNS)
    times = wave["time"]
    downs = edges(times, wave["en"], LOGIC_HIGH_V, rising=False)
    ups = edges(times, wave["en"], LOGIC_HIGH_V, rising=True)
    if wave["en"][0] > LOGIC_HIGH_V or len(downs) != 1 or len(ups) != 2 or not ups[0] < downs[0] < ups[1]:
        raise ValueError("expected a start in power-down, a wake-up, a power-down and a wake-up")

    floor_wake, active_level = settle_time(wave, ups[0], downs[0])
    long_wake, _ = settle_time(wave, ups[1], times[-1])
    floor = wave["cm"][0]
    before = level_before(wave, ups[1])
    print(f"pd_long_us = {(ups[1] - downs[0]) * 1e6:.3f}")
    print(f"cm_active_v = {active_level:.4f}")
    print(f"cm_floor_v = {floor:.4f}")
    print(f"cm_pd_end_v = {before:.4f}")
    print(f"floor_gap_mv = {(before - floor) * 1e3:.2f}")
    print(f"wake_floor_us = {floor_wake * 1e6:.4f}")
    print(f"wake_long_us = {long_wake * 1e6:.4f}")
    print(f"wake_us = {max(floor_wake, long_wake) * 1e6:.4f}")


if __name__ == "__main__":
    run(main, "wake_post")
