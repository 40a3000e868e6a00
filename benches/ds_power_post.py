"""Supply power in each window of the ds_power bench, codes up at Q 1 and down at Q 10."""

from pathlib import Path

from power_post import read_wave, window_average
from wrdata import run

CODES = (1, 4, 8, 12, 16, 20, 24, 28, 31)
# the deck's window marker counts the segments in this order
SEGMENTS = dict(enumerate([(code, 1) for code in CODES] + [(code, 10) for code in reversed(CODES)], 1))


def main(folder):
    rows = read_wave(Path(folder) / "ds_power_wave.txt")
    for mark, (code, q) in SEGMENTS.items():
        power = window_average(rows, mark, lambda r: r[1] * r[3] + r[2] * r[4])
        digital = window_average(rows, mark, lambda r: r[2] * r[4])
        print(f"power_code{code}_q{q}_uw = {power * 1e6:.3f}")
        print(f"digital_code{code}_q{q}_uw = {digital * 1e6:.3f}")


if __name__ == "__main__":
    run(main, "ds_power_post")
