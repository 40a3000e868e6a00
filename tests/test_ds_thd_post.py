import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ds_thd_post  # noqa: E402


def cubic_thd_db(peak):
    """THD of a tone whose third harmonic grows as the cube of its amplitude, -40 dB at 0.1 V."""
    return -40 + 40 * math.log10(peak / 0.1)


def test_crossing_known_answer():
    inputs = [0.01, 0.03, 0.06, 0.15, 0.3]
    outputs = [0.9 * a for a in inputs]
    found_in, found_out = ds_thd_post.level_crossing(inputs, outputs, [cubic_thd_db(a) for a in inputs])
    assert found_in == pytest.approx(0.1, rel=1e-9)
    assert found_out == pytest.approx(0.09, rel=1e-9)


def test_crossing_in_any_order():
    inputs = [0.3, 0.01, 0.15, 0.06, 0.03]
    found_in, _ = ds_thd_post.level_crossing(inputs, inputs, [cubic_thd_db(a) for a in inputs])
    assert found_in == pytest.approx(0.1, rel=1e-9)


def test_crossing_interpolates_in_log_amplitude():
    found_in, found_out = ds_thd_post.level_crossing([0.01, 0.1], [0.02, 0.1], [-50.0, -30.0])
    assert found_in == pytest.approx(math.sqrt(0.01 * 0.1), rel=1e-9)
    assert found_out == pytest.approx(math.sqrt(0.02 * 0.1), rel=1e-9)


@pytest.mark.parametrize("distortion,expected", [([-50, -42, -35, -45, -20], 1), ([-50, -38, -45, -42, -20], 0)])
def test_first_rise_is_taken(distortion, expected):
    inputs = [0.01, 0.02, 0.04, 0.08, 0.16]
    found_in, _ = ds_thd_post.level_crossing(inputs, inputs, distortion)
    assert inputs[expected] < found_in < inputs[expected + 1]


def test_falling_through_the_level_is_not_a_crossing():
    with pytest.raises(ValueError, match="stays below"):
        ds_thd_post.level_crossing([0.01, 0.02, 0.04], [0.01, 0.02, 0.04], [-45.0, -45.0, -50.0])


def test_above_the_level_at_the_smallest_amplitude_fails():
    with pytest.raises(ValueError, match="smallest"):
        ds_thd_post.level_crossing([0.01, 0.02], [0.01, 0.02], [-38.0, -30.0])


def test_repeated_amplitude_fails():
    with pytest.raises(ValueError, match="distinct"):
        ds_thd_post.level_crossing([0.01, 0.01, 0.02], [0.01, 0.01, 0.02], [-50.0, -45.0, -30.0])


def test_dynamic_range_known_answer():
    assert ds_thd_post.dynamic_range_db(math.sqrt(2) * 100e-3, 100e-6) == pytest.approx(60.0, abs=1e-9)


def test_dynamic_range_rejects_nonpositive_noise():
    with pytest.raises(ValueError):
        ds_thd_post.dynamic_range_db(0.1, 0.0)


def write_wave(path, peak_in, gain, hd3):
    step, stop = 1e-9, 3.6e-6
    lines = ["time out in"]
    for i in range(int(round(stop / step)) + 1):
        t = i * step
        phase = 2 * math.pi * 5e6 * t
        out = gain * peak_in * (math.sin(phase) + hd3 * math.sin(3 * phase))
        lines.append(f"{t:.9e} {out:.9e} {peak_in * math.sin(phase - 0.2):.9e}")
    path.write_text("\n".join(lines) + "\n")


def write_density(path, density):
    frequencies = [1e6 * 20 ** (i / 130) for i in range(131)]
    path.write_text("frequency onoise_spectrum\n" + "".join(f"{f:.9e} {density:.9e}\n" for f in frequencies))


def test_main_known_answer(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(ds_thd_post, "AMPLITUDES_MVPP", (20, 100, 400))
    for mvpp in (20, 100, 400):
        peak = mvpp / 2e3
        write_wave(tmp_path / f"ds_thd_wave{mvpp}.txt", peak, 0.8, 10 ** (cubic_thd_db(peak) / 20))
    write_density(tmp_path / "ds_thd_noise.txt", 20e-9)
    ds_thd_post.main(tmp_path)
    out = {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert out["in_mvpp_100"] == pytest.approx(100, rel=1e-3)
    assert out["out_mvpp_100"] == pytest.approx(80, rel=1e-3)
    assert out["thd_db_20"] == pytest.approx(cubic_thd_db(0.01), abs=0.05)
    assert out["thd_db_400"] == pytest.approx(cubic_thd_db(0.2), abs=0.05)
    assert out["in_mvpp_thd40"] == pytest.approx(200, rel=2e-3)
    assert out["out_mvpp_thd40"] == pytest.approx(160, rel=2e-3)
    noise = 20e-9 * math.sqrt(19e6)
    assert out["vn_uvrms"] == pytest.approx(noise * 1e6, rel=1e-3)
    assert out["dr_db"] == pytest.approx(20 * math.log10(0.08 / math.sqrt(2) / noise), abs=0.02)


def test_missing_amplitude_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ds_thd_post, "AMPLITUDES_MVPP", (20, 100))
    write_wave(tmp_path / "ds_thd_wave20.txt", 0.01, 0.8, 1e-3)
    with pytest.raises(OSError):
        ds_thd_post.main(tmp_path)


def test_missing_noise_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ds_thd_post, "AMPLITUDES_MVPP", (20, 400))
    write_wave(tmp_path / "ds_thd_wave20.txt", 0.01, 0.8, 1e-4)
    write_wave(tmp_path / "ds_thd_wave400.txt", 0.2, 0.8, 0.1)
    with pytest.raises(OSError):
        ds_thd_post.main(tmp_path)


def test_garbled_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ds_thd_post, "AMPLITUDES_MVPP", (20,))
    (tmp_path / "ds_thd_wave20.txt").write_text("time out\n1e-9 0.1\n2e-9 0.2\n")
    with pytest.raises(ValueError):
        ds_thd_post.main(tmp_path)
