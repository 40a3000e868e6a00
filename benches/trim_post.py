#!/usr/bin/env python3
"""Residual threshold after the trim search, or the trim range, from the tables of benches/trim.sp
and benches/trim_range.sp.

Usage: trim_post.py residual|range [RUN_FOLDER], by default $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

from slicer_post import MeasureError, offset, read_table, worst_delay

RESIDUAL_TABLE = "trim_ramp.txt"
ZERO_TABLE = "trim_ramp_zero.txt"
POS_TABLE = "trim_ramp_pos.txt"
NEG_TABLE = "trim_ramp_neg.txt"
STEP_POS_TABLE = "trim_step_pos.txt"
STEP_NEG_TABLE = "trim_step_neg.txt"
FULL_SCALE = 15


def shifts(zero, positive, negative):
    """Threshold moves at full-scale trim, each positive when the trim moves it the right way."""
    return zero - positive, negative - zero


def residual_figures(folder):
    return [("residual_mv", f"{offset(read_table(folder / RESIDUAL_TABLE)) * 1e3:.4f}")]


def range_figures(folder):
    zero, positive, negative = (offset(read_table(folder / name)) for name in (ZERO_TABLE, POS_TABLE, NEG_TABLE))
    shift_pos, shift_neg = shifts(zero, positive, negative)
    return [
        ("shift_pos_mv", f"{shift_pos * 1e3:.4f}"),
        ("shift_neg_mv", f"{shift_neg * 1e3:.4f}"),
        ("range_mv", f"{min(shift_pos, shift_neg) * 1e3:.4f}"),
        ("step_mv", f"{(shift_pos + shift_neg) / (2 * FULL_SCALE) * 1e3:.4f}"),
        ("delay_trim_pos_ns", f"{worst_delay(read_table(folder / STEP_POS_TABLE)) * 1e9:.3f}"),
        ("delay_trim_neg_ns", f"{worst_delay(read_table(folder / STEP_NEG_TABLE)) * 1e9:.3f}"),
    ]


def main(argv):
    modes = {"residual": residual_figures, "range": range_figures}
    if len(argv) < 2 or argv[1] not in modes:
        print(f"usage: trim_post.py {'|'.join(modes)} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2]) if len(argv) > 2 else Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        figures = modes[argv[1]](folder)
    except MeasureError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
