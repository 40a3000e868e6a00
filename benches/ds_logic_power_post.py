"""The search logic's VDDD power during a search and with its code held, from the ds_logic_power bench."""

from pathlib import Path

from power_post import window_average, window_rows
from wrdata import read_rows, run

# the deck's columns after time: VDDD current, VDDD, busy, done, window marker
COLUMNS = 6
SEARCH, HELD = 1, 2


def logic_power(rows, vddd):
    """VDDD power (W) in the search window and the held window.

    busy must be high through the search window, and done high with busy low through the held
    window, or the windows did not catch the states they are named for.
    """
    high, low = 0.8 * vddd, 0.2 * vddd
    if not all(r[3] > high for r in window_rows(rows, SEARCH)):
        raise ValueError("busy is not high through the search window")
    if not all(r[4] > high and r[3] < low for r in window_rows(rows, HELD)):
        raise ValueError("done is not high with busy low through the held window")
    return {state: window_average(rows, mark, lambda r: r[1] * r[2])
            for state, mark in (("search", SEARCH), ("held", HELD))}


def main(folder):
    rows = read_rows(Path(folder) / "ds_logic_power_wave.txt", COLUMNS)
    vddd = max(r[2] for r in rows)
    for state, power in logic_power(rows, vddd).items():
        print(f"logic_{state}_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    run(main, "ds_logic_power_post")
