"""Wake-up time from the power-down floor at the 10 MHz code, and both nodes' common mode 2 us after
enable, from the wake_10m bench's waveform."""

from pathlib import Path

from loop_post import edges, read_wave
from wake_post import LOGIC_HIGH_V, settle_time
from wrdata import run

COLUMNS = ("bp", "cm", "en", "cm2", "vcm")
PERIOD = 100e-9
PROBE_S = 2e-6
# a running filter settles node 1 within about 20 mV of VCM (19 mV at Q 1 in make wake-codes), the
# second state near 0.5 V below it
WORKING_V = 0.05


def value_at(times, values, when):
    """Linear interpolation at when, which must lie inside the waveform."""
    for i in range(1, len(times)):
        if times[i - 1] <= when <= times[i]:
            share = (when - times[i - 1]) / (times[i] - times[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    raise ValueError("the waveform ends before the probe time")


def main(folder):
    wave = read_wave(Path(folder) / "wake_10m_wave.txt", COLUMNS)
    times = wave["time"]
    ups = edges(times, wave["en"], LOGIC_HIGH_V, rising=True)
    if wave["en"][0] > LOGIC_HIGH_V or len(ups) != 1:
        raise ValueError("expected a start in power-down and one wake-up")

    # the common mode of each node against vcm, printed before a failed settle stops the script
    probe = ups[0] + PROBE_S
    vcm = value_at(times, wave["vcm"], probe)
    print(f"cm1_2us_mv = {(value_at(times, wave['cm'], probe) - vcm) * 1e3:.2f}")
    print(f"cm2_2us_mv = {(value_at(times, wave['cm2'], probe) - vcm) * 1e3:.2f}")
    print(f"cm1_min_v = {min(v for t, v in zip(times, wave['cm']) if t >= ups[0]):.4f}")

    # a filter in its second common-mode state settles too, with node 1 near a rail
    wake, level = settle_time(wave, ups[0], times[-1], PERIOD)
    offset = level - value_at(times, wave["vcm"], times[-1])
    if abs(offset) > WORKING_V:
        raise ValueError(f"node 1 settles {offset * 1e3:.0f} mV from VCM, out of the working state")
    print(f"wake_us = {wake * 1e6:.4f}")


if __name__ == "__main__":
    run(main, "wake_10m_post")
