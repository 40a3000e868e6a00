"""Supply power in each window of the ds_power bench, codes up at Q 1 and down at Q 10."""

from pathlib import Path

from power_post import read_wave, window_average
from wrdata import run

CODES = (1, 4, 8, 12, 16, 20, 24, 28, 31)
# the deck's window marker counts the segments in this order
SEGMENTS = dict(enumerate([(code, 1) for code in CODES] + [(code, 10) for code in reversed(CODES)], 1))


def segment_power(rows):
    """Total and VDDD power (W) of each (code, Q) setting."""
    found = {}
    for mark, setting in SEGMENTS.items():
        found[setting] = (window_average(rows, mark, lambda r: r[1] * r[3] + r[2] * r[4]),
                          window_average(rows, mark, lambda r: r[2] * r[4]))
    return found


def main(folder):
    for (code, q), (power, digital) in segment_power(read_wave(Path(folder) / "ds_power_wave.txt")).items():
        print(f"power_code{code}_q{q}_uw = {power * 1e6:.3f}")
        print(f"digital_code{code}_q{q}_uw = {digital * 1e6:.3f}")


if __name__ == "__main__":
    run(main, "ds_power_post")
