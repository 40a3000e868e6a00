"""Output noise density of the ds_noise bench at f0, and the density referred to the input pins."""

import bisect
import math
from pathlib import Path

from tuning_post import peak_frequency, read_grid
from wrdata import run


def read_density(path):
    """Frequencies and densities (V/sqrt(Hz)) of a noise spectrum, rising in frequency and positive."""
    frequencies, densities = read_grid(path)
    if any(not math.isfinite(d) or d <= 0 for d in densities):
        raise ValueError(f"{path}: non-positive or non-finite density")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError(f"{path}: frequencies do not rise")
    return frequencies, densities


def log_interpolate(frequencies, values, frequency):
    """Value at frequency, by straight lines between the samples in log frequency and log value."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:.4g} Hz lies outside the grid")
    i = min(max(bisect.bisect_left(frequencies, frequency), 1), len(frequencies) - 1)
    f0, f1 = frequencies[i - 1], frequencies[i]
    v0, v1 = values[i - 1], values[i]
    share = math.log(frequency / f0) / math.log(f1 / f0)
    return math.exp(math.log(v0) + share * math.log(v1 / v0))


def integrated_rms(frequencies, densities, low, high):
    """Root of the integral of density squared over the band, by the trapezoidal rule in frequency.

    The grid must reach both edges of the band to within 1 %, because a decade grid stops at its last
    point below the upper edge; samples outside the band are left out.
    """
    if frequencies[0] > low * 1.01 or frequencies[-1] < high * 0.99:
        raise ValueError(f"the grid does not span {low:.4g} to {high:.4g} Hz")
    inside = [(f, d) for f, d in zip(frequencies, densities) if low <= f <= high]
    if len(inside) < 2:
        raise ValueError("fewer than two samples in the band")
    power = sum((b[0] - a[0]) * (a[1] ** 2 + b[1] ** 2) / 2 for a, b in zip(inside, inside[1:]))
    return math.sqrt(power)


def main(folder):
    folder = Path(folder)
    gain_frequencies, gains = read_grid(folder / "ds_noise_gain.txt")
    frequencies, densities = read_density(folder / "ds_noise_density.txt")
    f0 = peak_frequency(gain_frequencies, gains)
    output = log_interpolate(frequencies, densities, f0)
    gain = log_interpolate(gain_frequencies, gains, f0)
    print(f"f0_mhz = {f0 / 1e6:.5f}")
    print(f"gain_f0 = {gain:.4f}")
    print(f"out_density_f0_nv = {output * 1e9:.3f}")
    print(f"in_density_f0_nv = {output / gain * 1e9:.3f}")
    print(f"vn_band_uvrms = {integrated_rms(frequencies, densities, 1e6, 20e6) * 1e6:.3f}")


if __name__ == "__main__":
    run(main, "ds_noise_post")
