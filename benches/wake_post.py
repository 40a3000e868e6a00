"""Wake-up time after a short and a long power-down, from the wake bench's waveform."""

from pathlib import Path

from loop_post import edges, read_wave, settle_time
from wrdata import run

COLUMNS = ("bp", "cm", "en")
LOGIC_HIGH_V = 0.5
PERIOD = 200e-9


def clip(wave, stop):
    keep = [i for i, t in enumerate(wave["time"]) if t <= stop]
    return {name: [values[i] for i in keep] for name, values in wave.items()}


def main(folder):
    wave = read_wave(Path(folder) / "wake_wave.txt", COLUMNS)
    downs = edges(wave["time"], wave["en"], LOGIC_HIGH_V, rising=False)
    ups = edges(wave["time"], wave["en"], LOGIC_HIGH_V, rising=True)
    if len(downs) != 2 or len(ups) != 2 or not downs[0] < ups[0] < downs[1] < ups[1]:
        raise ValueError("expected two power-downs, each followed by a wake-up")

    short = settle_time(clip(wave, downs[1]), ups[0], PERIOD)
    long = settle_time(wave, ups[1], PERIOD)
    print(f"pd_short_us = {(ups[0] - downs[0]) * 1e6:.3f}")
    print(f"pd_long_us = {(ups[1] - downs[1]) * 1e6:.3f}")
    print(f"wake_short_us = {short * 1e6:.4f}")
    print(f"wake_long_us = {long * 1e6:.4f}")
    print(f"wake_us = {max(short, long) * 1e6:.4f}")


if __name__ == "__main__":
    run(main, "wake_post")
