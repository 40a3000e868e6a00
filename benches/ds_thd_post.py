"""THD of the ds_thd bench at each tone amplitude, the amplitude of -40 dB THD and the dynamic range."""

import math
from pathlib import Path

from ds_noise_post import integrated_rms, read_density
from thd_post import harmonic_amplitudes, thd_db
from wrdata import read_rows, run

AMPLITUDES_MVPP = (10, 20, 30, 60, 120, 200, 300, 500)
THD_LEVEL_DB = -40.0
BAND_HZ = (1e6, 20e6)


def read_wave(path):
    """Time, differential output and differential input."""
    rows = read_rows(path, 3)
    return [r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows]


def tone(path):
    """Input and output fundamentals (V peak) and the output THD (dB) of one run."""
    times, outputs, inputs = read_wave(path)
    harmonics = harmonic_amplitudes(times, outputs)
    return harmonic_amplitudes(times, inputs, count=1)[0], harmonics[0], thd_db(harmonics)


def level_crossing(inputs, outputs, distortion, level=THD_LEVEL_DB):
    """Input and output amplitudes where THD first rises through level, interpolated in log amplitude.

    The points are taken in order of input amplitude, which must not repeat.
    """
    points = sorted(zip(inputs, outputs, distortion))
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("need at least two distinct input amplitudes")
    if points[0][2] >= level:
        raise ValueError(f"THD is already {points[0][2]:.1f} dB at the smallest amplitude")
    for (a_in, a_out, a_thd), (b_in, b_out, b_thd) in zip(points, points[1:]):
        if a_thd < level <= b_thd:
            share = (level - a_thd) / (b_thd - a_thd)
            found_in = math.exp(math.log(a_in) + share * math.log(b_in / a_in))
            found_out = math.exp(math.log(a_out) + share * math.log(b_out / a_out))
            return found_in, found_out
    raise ValueError(f"THD stays below {level:g} dB up to {points[-1][0] * 2e3:.0f} mVpp")


def dynamic_range_db(output_peak, noise_rms):
    if output_peak <= 0 or noise_rms <= 0:
        raise ValueError("the output amplitude and the noise must be positive")
    return 20 * math.log10(output_peak / math.sqrt(2) / noise_rms)


def main(folder):
    folder = Path(folder)
    inputs, outputs, distortion = [], [], []
    for mvpp in AMPLITUDES_MVPP:
        peak_in, peak_out, thd = tone(folder / f"ds_thd_wave{mvpp}.txt")
        inputs.append(peak_in)
        outputs.append(peak_out)
        distortion.append(thd)
        print(f"in_mvpp_{mvpp} = {peak_in * 2e3:.3f}")
        print(f"out_mvpp_{mvpp} = {peak_out * 2e3:.3f}")
        print(f"thd_db_{mvpp} = {thd:.2f}")
    level_in, level_out = level_crossing(inputs, outputs, distortion)
    noise = integrated_rms(*read_density(folder / "ds_thd_noise.txt"), *BAND_HZ)
    print(f"in_mvpp_thd40 = {level_in * 2e3:.2f}")
    print(f"out_mvpp_thd40 = {level_out * 2e3:.2f}")
    print(f"vn_uvrms = {noise * 1e6:.2f}")
    print(f"dr_db = {dynamic_range_db(level_out, noise):.2f}")


if __name__ == "__main__":
    run(main, "ds_thd_post")
