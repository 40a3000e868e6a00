"""Supply power in each window of the power bench, and the power-down current."""

from pathlib import Path

from wrdata import read_rows, run

# the deck's window marker: 1 to 6 are these code and q settings, 7 is power-down with REF running
# and 8 power-down with REF stopped
SEGMENTS = {1: (1, 1), 2: (16, 1), 3: (31, 1), 4: (31, 10), 5: (16, 10), 6: (1, 10)}
POWER_DOWN = 7
POWER_DOWN_STOPPED = 8
COLUMNS = 6


def read_wave(path):
    return read_rows(path, COLUMNS)


def window_rows(rows, mark):
    """The longest unbroken run of rows marked mark.

    The marker's 1 ns ramps to and from higher marks pass through mark, and a time point can land on
    one, so lone marked rows elsewhere are dropped before the time average.
    """
    best, current = [], []
    for row in rows:
        if round(row[5]) == mark and abs(row[5] - mark) < 0.01:
            current.append(row)
        else:
            best, current = max(best, current, key=len), []
    return max(best, current, key=len)


def window_average(rows, mark, value):
    """Time average of value(row) over the unbroken run of rows marked mark, by the trapezoidal rule."""
    inside = window_rows(rows, mark)
    if len(inside) < 10:
        raise ValueError(f"window {mark} has {len(inside)} samples")
    area = sum((b[0] - a[0]) * (value(a) + value(b)) / 2 for a, b in zip(inside, inside[1:]))
    return area / (inside[-1][0] - inside[0][0])


def main(folder):
    rows = read_wave(Path(folder) / "power_wave.txt")
    for mark, (code, q) in SEGMENTS.items():
        power = window_average(rows, mark, lambda r: r[1] * r[3] + r[2] * r[4])
        analog = window_average(rows, mark, lambda r: r[1] * r[3])
        print(f"power_code{code}_q{q}_uw = {power * 1e6:.3f}")
        print(f"analog_code{code}_q{q}_uw = {analog * 1e6:.3f}")
        print(f"power_uw = {power * 1e6:.3f}")
    print(f"pd_vdda_ua = {window_average(rows, POWER_DOWN, lambda r: r[1]) * 1e6:.4f}")
    print(f"pd_vddd_ua = {window_average(rows, POWER_DOWN, lambda r: r[2]) * 1e6:.4f}")
    print(f"pd_ua = {window_average(rows, POWER_DOWN, lambda r: r[1] + r[2]) * 1e6:.4f}")
    print(f"pd_stopped_vddd_ua = {window_average(rows, POWER_DOWN_STOPPED, lambda r: r[2]) * 1e6:.4f}")
    print(f"pd_stopped_ua = {window_average(rows, POWER_DOWN_STOPPED, lambda r: r[1] + r[2]) * 1e6:.4f}")


if __name__ == "__main__":
    run(main, "power_post")
