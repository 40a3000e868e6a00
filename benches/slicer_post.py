#!/usr/bin/env python3
"""Offset, delay at zero and full-scale trim, and energy of the slicer from the tables that benches/slicer.sp writes.

Usage: slicer_post.py [RUN_FOLDER], by default $SIGNOFF_DIR.
"""

import bisect
import math
import os
import sys
from pathlib import Path

COLUMNS = ["time", "v(clk)", "v(dec)", "v(srcp)", "v(srcn)", "v(vdda)", "i(vdda)"]
RAMP_TABLE = "slicer_ramp.txt"
STEP_TABLE = "slicer_step.txt"

# near its threshold the slicer can toggle for a few ramp steps (0.06 mV in one mismatch sample),
# so changes within this band are averaged and a wider spread fails
CHATTER_BAND = 0.15e-3


class MeasureError(Exception):
    pass


def read_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from error
    if not lines:
        raise MeasureError(f"{path}: empty")
    if lines[0].split() != COLUMNS:
        raise MeasureError(f"{path}: columns {lines[0].split()}, expected {COLUMNS}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(values)

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = {name: list(column) for name, column in zip(COLUMNS, zip(*rows))}
    time = table["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time goes backwards")
    return table


def crossings(time, signal, level, rising):
    found = []
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} s outside the table")
    index = bisect.bisect_right(time, when)
    if index >= len(time):
        return signal[-1]
    start, end = time[index - 1], time[index]
    if end == start:
        return signal[index]
    return signal[index - 1] + (when - start) / (end - start) * (signal[index] - signal[index - 1])


def clock_edges(table):
    clock = table["v(clk)"]
    level = (max(clock) + min(clock)) / 2
    edges = crossings(table["time"], clock, level, rising=True)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} clock edges, too few")
    return edges


def decisions(table):
    """Input difference at each clock edge and the decision that DEC holds just before the next."""
    time = table["time"]
    edges = clock_edges(table)
    difference = [p - n for p, n in zip(table["v(srcp)"], table["v(srcn)"])]
    threshold = table["v(vdda)"][0] / 2
    result = []
    for edge, next_edge in zip(edges, edges[1:]):
        held = value_at(time, table["v(dec)"], next_edge - 0.01 * (next_edge - edge))
        result.append((value_at(time, difference, edge), held > threshold))
    return result


def ramp_threshold(inputs, outputs, rising):
    """Input at which one ramp flips DEC, from the midpoints around every change that it makes."""
    if outputs[0] == rising or outputs[-1] != rising:
        direction = "rising" if rising else "falling"
        pattern = "".join("1" if output else "0" for output in outputs)
        raise MeasureError(f"dec did not go {'high' if rising else 'low'} once on the {direction} ramp: {pattern}")
    middles = [(inputs[k] + inputs[k - 1]) / 2 for k in range(1, len(outputs)) if outputs[k] != outputs[k - 1]]
    if max(middles) - min(middles) > CHATTER_BAND:
        raise MeasureError(f"dec changed {len(middles)} times over {(max(middles) - min(middles)) * 1e3:.3f} mV")
    return sum(middles) / len(middles)


def offset(table):
    """Threshold of DEC, averaged over the rising and the falling ramp, in volts."""
    inputs, outputs = zip(*decisions(table))
    if len(set(outputs)) == 1:
        raise MeasureError("dec never changed on the ramp")
    top = max(range(len(inputs)), key=lambda k: inputs[k])
    rising = ramp_threshold(inputs[:top + 1], outputs[:top + 1], rising=True)
    falling = ramp_threshold(inputs[top:], outputs[top:], rising=False)
    return (rising + falling) / 2


def energy_per_decision(table):
    """Energy drawn from VDDA per clock period, between the first and last clock edge, in joules."""
    time = table["time"]
    power = [-voltage * current for voltage, current in zip(table["v(vdda)"], table["i(vdda)"])]
    edges = clock_edges(table)
    start, stop = edges[0], edges[-1]
    points = [start] + [t for t in time if start < t < stop] + [stop]
    values = [value_at(time, power, t) for t in points]
    energy = sum((b - a) * (p + q) / 2 for a, b, p, q in zip(points, points[1:], values, values[1:]))
    return energy / (len(edges) - 1)


def worst_delay(table):
    """Longest time from a clock edge to the DEC change that follows it, in seconds."""
    time = table["time"]
    edges = clock_edges(table)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    threshold = table["v(vdda)"][0] / 2
    delays = {}
    for rising in (True, False):
        for change in crossings(time, table["v(dec)"], threshold, rising):
            index = bisect.bisect_left(edges, change)
            if index == 0 or change - edges[index - 1] > period / 2:
                raise MeasureError(f"dec changed at {change:g} s, not within half a period of a clock edge")
            delays.setdefault(rising, []).append(change - edges[index - 1])
    if set(delays) != {True, False}:
        raise MeasureError("dec did not change both ways on the steps")
    return max(max(found) for found in delays.values())


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        ramp = read_table(folder / RAMP_TABLE)
        steps = read_table(folder / STEP_TABLE)
        # energy comes from the 5 mV steps, because a decision within 0.1 mV of the threshold
        # regenerates slowly and draws up to 60 % more, so a ramp's mean depends on its span
        figures = [
            ("offset_mv", f"{offset(ramp) * 1e3:.4f}"),
            ("slicer_energy_fj", f"{energy_per_decision(steps) * 1e15:.1f}"),
            ("slicer_delay_ns", f"{worst_delay(steps) * 1e9:.3f}"),
        ]
    except MeasureError as error:
        print(f"slicer_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
