"""Centre frequency against code from the tuning bench's fine AC grids."""

import math
from pathlib import Path

from wrdata import read_rows, run

LINEAR_CODES = range(8, 32)
ALL_CODES = [1, *LINEAR_CODES]
Q_SETTINGS = (1, 2, 3, 5, 10)


def read_grid(path):
    rows = read_rows(path, 2, least=5)
    return [r[0] for r in rows], [r[1] for r in rows]


def peak_frequency(frequencies, magnitudes):
    """Vertex of a parabola through the largest sample and its neighbours, in log frequency and log magnitude.

    A bandpass magnitude is even in log(f/f0), so the vertex is the natural frequency.
    """
    if any(m <= 0 or not math.isfinite(m) for m in magnitudes):
        raise ValueError("non-positive or non-finite magnitude")
    top = max(range(len(magnitudes)), key=magnitudes.__getitem__)
    if top == 0 or top == len(magnitudes) - 1:
        raise ValueError(f"peak at the edge of the grid ({frequencies[top]:.4g} Hz)")
    x = [math.log(frequencies[i]) for i in (top - 1, top, top + 1)]
    y = [math.log(magnitudes[i]) for i in (top - 1, top, top + 1)]
    d1 = (y[1] - y[0]) / (x[1] - x[0])
    d2 = (y[2] - y[1]) / (x[2] - x[1])
    curvature = (d2 - d1) / (x[2] - x[0])
    if curvature >= 0:
        raise ValueError("no maximum near the largest sample")
    vertex = (x[0] + x[1]) / 2 - d1 / (2 * curvature)
    return math.exp(vertex)


def quality_factor(frequencies, magnitudes):
    """Q of a bandpass response, from the points between 30 % and 80 % of the peak.

    Each such point gives Q*(f/f0 - f0/f) = sqrt((H0/H)^2 - 1), and Q is fitted through the origin.
    """
    f0 = peak_frequency(frequencies, magnitudes)
    top = max(magnitudes)
    xs, ys = [], []
    for f, h in zip(frequencies, magnitudes):
        if 0.3 * top <= h <= 0.8 * top:
            xs.append(abs(f / f0 - f0 / f))
            ys.append(math.sqrt((top / h) ** 2 - 1))
    below = sum(f < f0 for f, h in zip(frequencies, magnitudes) if 0.3 * top <= h <= 0.8 * top)
    if below < 2 or len(xs) - below < 2:
        raise ValueError("the grid does not reach 80 % of the peak on both sides")
    return sum(x * y for x, y in zip(xs, ys)) / sum(x * x for x in xs)


def linearity_error_pct(f0_by_code):
    """Largest deviation of f0 from a line through the origin, fitted by least squares."""
    slope = sum(n * f for n, f in f0_by_code.items()) / sum(n * n for n in f0_by_code)
    return max(abs(f / (slope * n) - 1) for n, f in f0_by_code.items()) * 100


def main(folder):
    f0 = {code: peak_frequency(*read_grid(Path(folder) / f"tuning_code{code}.txt")) for code in ALL_CODES}
    for code in ALL_CODES:
        print(f"f0_code{code}_mhz = {f0[code] / 1e6:.5f}")
    print(f"f_low_mhz = {f0[1] / 1e6:.5f}")
    print(f"f_high_mhz = {f0[31] / 1e6:.5f}")
    top = peak_frequency(*read_grid(Path(folder) / "tuning_top.txt"))
    print(f"f_top_mhz = {top / 1e6:.5f}")
    print(f"lin_err_pct = {linearity_error_pct({c: f0[c] for c in LINEAR_CODES}):.4f}")
    for setting in Q_SETTINGS:
        frequencies, magnitudes = read_grid(Path(folder) / f"tuning_q{setting}.txt")
        print(f"q_set{setting} = {quality_factor(frequencies, magnitudes):.3f}")
        print(f"gain_q{setting} = {max(magnitudes):.4f}")


if __name__ == "__main__":
    run(main, "tuning_post")
