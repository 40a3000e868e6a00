import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tuning_post  # noqa: E402


def bandpass(f, f0, q, gain=1.0):
    y = q * (f / f0 - f0 / f)
    return gain / math.sqrt(1 + y * y)


def grid(f0, q=5, centre=None, points=31, span=0.15):
    centre = centre or f0
    freqs = [centre * (1 - span + 2 * span * i / (points - 1)) for i in range(points)]
    return freqs, [bandpass(f, f0, q) for f in freqs]


def write(folder, code, freqs, mags):
    lines = ["frequency h"] + [f"{f:.9e} {m:.9e}" for f, m in zip(freqs, mags)]
    (folder / f"tuning_code{code}.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("f0,q,offset", [(5e6, 5, 0.0), (5e6, 2, 0.04), (12.3e6, 5, -0.06), (0.41e6, 10, 0.02)])
def test_peak_known_answer(f0, q, offset):
    freqs, mags = grid(f0, q, centre=f0 * (1 + offset))
    assert tuning_post.peak_frequency(freqs, mags) == pytest.approx(f0, rel=2e-4)


def test_peak_scales_with_gain_free():
    freqs, mags = grid(5e6)
    assert tuning_post.peak_frequency(freqs, [3 * m for m in mags]) == pytest.approx(5e6, rel=2e-4)


def test_peak_at_edge_fails():
    freqs, mags = grid(5e6, centre=5e6 * 1.2)
    with pytest.raises(ValueError, match="edge"):
        tuning_post.peak_frequency(freqs, mags)


def test_linearity_exact_line_is_zero():
    assert tuning_post.linearity_error_pct({n: 0.4e6 * n for n in range(8, 32)}) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bent", [8, 31])
def test_linearity_picks_worst_either_end(bent):
    f0 = {n: 0.4e6 * n for n in range(8, 32)}
    f0[bent] *= 1.05
    other = 31 if bent == 8 else 8
    f0[other] *= 0.98
    error = tuning_post.linearity_error_pct(f0)
    slope = sum(n * f for n, f in f0.items()) / sum(n * n for n in f0)
    assert error == pytest.approx(abs(f0[bent] / (slope * bent) - 1) * 100, rel=1e-9)
    assert 4 < error < 6


def write_q(folder, setting, q):
    freqs = log_grid(1e6, 25e6)
    lines = ["frequency h"] + [f"{f:.9e} {bandpass(f, 5.1e6, q, gain=0.8):.9e}" for f in freqs]
    (folder / f"tuning_q{setting}.txt").write_text("\n".join(lines) + "\n")


def write_all(folder):
    for code in tuning_post.ALL_CODES:
        write(folder, code, *grid(0.42e6 * code, centre=0.42e6 * code * 1.03))
    top = 0.42e6 * 31.75
    freqs, mags = grid(top, centre=top * 0.98)
    lines = ["frequency h"] + [f"{f:.9e} {m:.9e}" for f, m in zip(freqs, mags)]
    (folder / "tuning_top.txt").write_text("\n".join(lines) + "\n")
    for setting in tuning_post.Q_SETTINGS:
        write_q(folder, setting, 0.9 * setting)


def test_main_prints_figures(tmp_path, capsys):
    write_all(tmp_path)
    tuning_post.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["f_low_mhz"]) == pytest.approx(0.42, rel=1e-3)
    assert float(out["f_high_mhz"]) == pytest.approx(13.02, rel=1e-3)
    assert float(out["f_top_mhz"]) == pytest.approx(13.335, rel=1e-3)
    assert float(out["lin_err_pct"]) < 0.05
    for setting in tuning_post.Q_SETTINGS:
        assert float(out[f"q_set{setting}"]) == pytest.approx(0.9 * setting, rel=5e-3)
        assert float(out[f"gain_q{setting}"]) == pytest.approx(0.8, rel=1e-3)


def test_missing_q_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "tuning_q10.txt").unlink()
    with pytest.raises(OSError):
        tuning_post.main(tmp_path)


def test_missing_top_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "tuning_top.txt").unlink()
    with pytest.raises(OSError):
        tuning_post.main(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        tuning_post.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    for code in tuning_post.ALL_CODES:
        write(tmp_path, code, *grid(0.42e6 * code))
    (tmp_path / "tuning_code13.txt").write_text("frequency h\n1e6 2e-1 7\n")
    with pytest.raises(ValueError):
        tuning_post.main(tmp_path)


def test_nan_fails():
    freqs, mags = grid(5e6)
    mags[15] = float("nan")
    with pytest.raises(ValueError):
        tuning_post.peak_frequency(freqs, mags)


def log_grid(start, stop, per_decade=400):
    count = int(math.log10(stop / start) * per_decade) + 1
    return [start * 10 ** (i / per_decade) for i in range(count)]


@pytest.mark.parametrize("q", [1, 2, 3.6, 5, 10])
def test_q_known_answer(q):
    freqs = log_grid(1e6, 25e6)
    mags = [bandpass(f, 5.2e6, q, gain=0.7) for f in freqs]
    assert tuning_post.quality_factor(freqs, mags) == pytest.approx(q, rel=5e-3)


def test_q_narrow_grid_fails():
    freqs = log_grid(4.9e6, 5.5e6)
    mags = [bandpass(f, 5.2e6, 2) for f in freqs]
    with pytest.raises(ValueError, match="both sides"):
        tuning_post.quality_factor(freqs, mags)
