import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ds_noise_post  # noqa: E402


def decade_grid(low=1e6, high=20e6, per_decade=100):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * (high / low) ** (i / count) for i in range(count + 1)]


def bandpass(f, f0=5.1e6, q=2.0, gain=0.88):
    y = q * (f / f0 - f0 / f)
    return gain / math.sqrt(1 + y * y)


def write(path, frequencies, values, name):
    path.write_text(f"frequency {name}\n" + "".join(f"{f:.9e} {v:.9e}\n" for f, v in zip(frequencies, values)))


def test_power_law_is_exact_between_samples():
    frequencies = decade_grid(per_decade=10)
    densities = [1e-8 * (f / 1e6) ** -0.5 for f in frequencies]
    assert ds_noise_post.log_interpolate(frequencies, densities, 3.3e6) == pytest.approx(1e-8 * 3.3 ** -0.5, rel=1e-9)


def test_interpolation_at_the_grid_ends():
    frequencies, values = [1e6, 2e6, 4e6], [3.0, 2.0, 1.0]
    assert ds_noise_post.log_interpolate(frequencies, values, 1e6) == pytest.approx(3.0)
    assert ds_noise_post.log_interpolate(frequencies, values, 4e6) == pytest.approx(1.0)


def test_outside_the_grid_fails():
    with pytest.raises(ValueError, match="outside"):
        ds_noise_post.log_interpolate([1e6, 2e6], [1.0, 1.0], 2.5e6)


def test_flat_density_integrates_to_root_bandwidth():
    frequencies = decade_grid()
    rms = ds_noise_post.integrated_rms(frequencies, [30e-9] * len(frequencies), 1e6, 20e6)
    assert rms == pytest.approx(30e-9 * math.sqrt(19e6), rel=1e-9)


def test_grid_short_of_the_upper_edge():
    frequencies = [1e6 * 10 ** (i / 100) for i in range(131)]
    rms = ds_noise_post.integrated_rms(frequencies, [30e-9] * len(frequencies), 1e6, 20e6)
    assert rms == pytest.approx(30e-9 * math.sqrt(frequencies[-1] - 1e6), rel=1e-9)


def test_samples_outside_the_band_are_left_out():
    frequencies = [1e6 * i for i in range(1, 31)]
    densities = [30e-9 if 2e6 <= f <= 10e6 else 1e-6 for f in frequencies]
    rms = ds_noise_post.integrated_rms(frequencies, densities, 2e6, 10e6)
    assert rms == pytest.approx(30e-9 * math.sqrt(8e6), rel=1e-9)


def test_rising_density_known_answer():
    frequencies = [1e6 + 1e4 * i for i in range(1901)]
    rms = ds_noise_post.integrated_rms(frequencies, [1e-8 * math.sqrt(f / 1e6) for f in frequencies], 1e6, 20e6)
    assert rms == pytest.approx(1e-8 * math.sqrt((20 ** 2 - 1) / 2 * 1e6), rel=1e-6)


@pytest.mark.parametrize("low,high", [(0.9e6, 20e6), (1e6, 21e6)])
def test_band_outside_the_grid_fails(low, high):
    frequencies = decade_grid()
    with pytest.raises(ValueError, match="span"):
        ds_noise_post.integrated_rms(frequencies, [1e-8] * len(frequencies), low, high)


def test_main_known_answer(tmp_path, capsys):
    frequencies = decade_grid()
    gains = [bandpass(f) for f in frequencies]
    write(tmp_path / "ds_noise_gain.txt", frequencies, gains, "h")
    write(tmp_path / "ds_noise_density.txt", frequencies, [40e-9 * g + 5e-9 for g in gains], "onoise_spectrum")
    ds_noise_post.main(tmp_path)
    out = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert out["f0_mhz"] == pytest.approx(5.1, rel=1e-3)
    assert out["gain_f0"] == pytest.approx(0.88, rel=1e-3)
    assert out["out_density_f0_nv"] == pytest.approx(40 * 0.88 + 5, rel=1e-3)
    assert out["in_density_f0_nv"] == pytest.approx((40 * 0.88 + 5) / 0.88, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        ds_noise_post.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    frequencies = decade_grid()
    write(tmp_path / "ds_noise_gain.txt", frequencies, [bandpass(f) for f in frequencies], "h")
    (tmp_path / "ds_noise_density.txt").write_text("frequency onoise_spectrum\n1e6 2e-8 0\n2e6 2e-8 0\n")
    with pytest.raises(ValueError):
        ds_noise_post.main(tmp_path)


@pytest.mark.parametrize("bad", [0.0, -1e-8, float("nan")])
def test_bad_density_fails(tmp_path, bad):
    frequencies = decade_grid(per_decade=5)
    densities = [1e-8] * len(frequencies)
    densities[3] = bad
    write(tmp_path / "density.txt", frequencies, densities, "onoise_spectrum")
    with pytest.raises(ValueError, match="density"):
        ds_noise_post.read_density(tmp_path / "density.txt")


def test_falling_frequencies_fail(tmp_path):
    frequencies = decade_grid(per_decade=5)[::-1]
    write(tmp_path / "density.txt", frequencies, [1e-8] * len(frequencies), "onoise_spectrum")
    with pytest.raises(ValueError, match="rise"):
        ds_noise_post.read_density(tmp_path / "density.txt")
