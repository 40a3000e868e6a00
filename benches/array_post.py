"""Transconductance linearity and port capacitance of gm_array from the array bench's AC points."""

import math
from pathlib import Path

from wrdata import read_rows, run

LINEAR_CODES = range(8, 32)
ALL_CODES = [1, *LINEAR_CODES]
DRIVE = 0.5  # ac amplitude on each side, so the differential input is 1 V


def read_point(path, columns):
    """The single AC point: frequency and the complex currents, in the order written."""
    rows = read_rows(path, columns, least=1)
    if len(rows) != 1:
        raise ValueError(f"{path}: expected one frequency, got {len(rows)}")
    row = rows[0]
    currents = [complex(row[i], row[i + 1]) for i in range(1, columns, 2)]
    if not all(math.isfinite(abs(current)) for current in currents):
        raise ValueError(f"{path}: non-finite current")
    return row[0], currents


def transconductance(out_p, out_n):
    """Differential transconductance in S: half the difference of the currents into the two output sources."""
    return (out_p - out_n).real / 2 / (2 * DRIVE)


def capacitance(frequency, current_p, current_n):
    """Capacitance a side in F, from the currents that the two driving sources deliver."""
    omega = 2 * math.pi * frequency
    return (-current_p.imag / DRIVE + current_n.imag / DRIVE) / 2 / omega


def linearity_error_pct(gm_by_code):
    """Largest deviation of gm/N from its mean over the codes given, in percent."""
    per_slice = {code: gm / code for code, gm in gm_by_code.items()}
    mean = sum(per_slice.values()) / len(per_slice)
    if mean <= 0:
        raise ValueError(f"mean transconductance a slice is {mean:.3g} S")
    return max(abs(value / mean - 1) for value in per_slice.values()) * 100


def unit_transconductance(gm_by_code):
    """Least-squares slope of gm against code, in S a slice."""
    codes = list(gm_by_code)
    mean_code = sum(codes) / len(codes)
    mean_gm = sum(gm_by_code.values()) / len(codes)
    slope = sum((code - mean_code) * (gm - mean_gm) for code, gm in gm_by_code.items())
    slope /= sum((code - mean_code) ** 2 for code in codes)
    if slope <= 0:
        raise ValueError(f"transconductance a slice is {slope:.3g} S")
    return slope


def main(folder):
    folder = Path(folder)
    gm, cin, cout = {}, {}, {}
    for code in ALL_CODES:
        frequency, (out_p, out_n, in_p, in_n) = read_point(folder / f"array_in_code{code}.txt", 9)
        gm[code] = transconductance(out_p, out_n)
        cin[code] = capacitance(frequency, in_p, in_n)
    fractions = {}
    for name in ("half", "quarter"):
        _, (out_p, out_n, _, _) = read_point(folder / f"array_in_{name}.txt", 9)
        fractions[name] = transconductance(out_p, out_n)
    for code in (1, 31):
        frequency, (out_p, out_n) = read_point(folder / f"array_out_code{code}.txt", 5)
        cout[code] = capacitance(frequency, out_p, out_n)

    linear = {code: gm[code] for code in LINEAR_CODES}
    print(f"gm_lin_err_pct = {linearity_error_pct(linear):.6g}")

    # fractional slices in quarters of the slope over codes 8 to 31
    quarter = unit_transconductance(linear) / 4
    print(f"gm_unit_us = {quarter * 4e6:.4f}")
    print(f"half_quarters = {fractions['half'] / quarter:.4f}")
    print(f"quarter_quarters = {fractions['quarter'] / quarter:.4f}")
    for code in (1, 31):
        print(f"gm_code{code}_us = {gm[code] * 1e6:.4f}")
        print(f"cin_code{code}_ff = {cin[code] * 1e15:.3f}")
        print(f"cout_code{code}_ff = {cout[code] * 1e15:.3f}")


if __name__ == "__main__":
    run(main, "array_post")
