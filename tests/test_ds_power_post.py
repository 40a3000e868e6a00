import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ds_power_post  # noqa: E402
import power_post  # noqa: E402

WINDOWS = 18


def rows(analog, digital, step=1e-9, per_window=200, skip=None):
    """Each window preceded by unmarked samples with a large current."""
    out, t = [], 0.0
    for mark in range(1, WINDOWS + 1):
        for _ in range(50):
            out.append((t, 1e-3, 1e-3, 1.2, 1.2, 0.0))
            t += step
        if mark == skip:
            continue
        for _ in range(per_window):
            out.append((t, analog(mark), digital(mark), 1.2, 1.1, float(mark)))
            t += step
    return out


def write(folder, data):
    text = "time ia id va vd mark\n" + "".join(" ".join(f"{x:.9e}" for x in r) + "\n" for r in data)
    (folder / "ds_power_wave.txt").write_text(text)


def figures(capsys):
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_segments_follow_the_deck():
    assert ds_power_post.SEGMENTS[1] == (1, 1)
    assert ds_power_post.SEGMENTS[9] == (31, 1)
    assert ds_power_post.SEGMENTS[10] == (31, 10)
    assert ds_power_post.SEGMENTS[18] == (1, 10)
    assert len(ds_power_post.SEGMENTS) == WINDOWS


def test_known_power_at_each_setting(tmp_path, capsys):
    write(tmp_path, rows(lambda m: 30e-6 + m * 1e-6, lambda m: 2e-6 + m * 0.1e-6))
    ds_power_post.main(tmp_path)
    out = figures(capsys)
    for mark, (code, q) in ds_power_post.SEGMENTS.items():
        analog, digital = 30e-6 + mark * 1e-6, 2e-6 + mark * 0.1e-6
        assert out[f"power_code{code}_q{q}_uw"] == pytest.approx((analog * 1.2 + digital * 1.1) * 1e6, rel=1e-6)
        assert out[f"digital_code{code}_q{q}_uw"] == pytest.approx(digital * 1.1e6, rel=1e-6)


def test_same_code_at_both_q_settings_kept_apart(tmp_path, capsys):
    write(tmp_path, rows(lambda m: 50e-6 if m == 2 else 20e-6, lambda m: 0.0))
    ds_power_post.main(tmp_path)
    out = figures(capsys)
    assert out["power_code4_q1_uw"] == pytest.approx(60, rel=1e-6)
    assert out["power_code4_q10_uw"] == pytest.approx(24, rel=1e-6)


def test_missing_window_fails(tmp_path):
    write(tmp_path, rows(lambda m: 1e-6, lambda m: 0.0, skip=12))
    with pytest.raises(ValueError, match="window 12"):
        ds_power_post.main(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        ds_power_post.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "ds_power_wave.txt").write_text("time ia id\n1e-9 2e-6 1e-6\n2e-9 2e-6 1e-6\n")
    with pytest.raises(ValueError):
        ds_power_post.main(tmp_path)


def test_lone_marked_rows_elsewhere_are_dropped(tmp_path, capsys):
    data = rows(lambda m: 30e-6, lambda m: 0.0)
    # a ramp of the marker to a higher window passes through 3 far from window 3
    data.insert(len(data) - 10, (data[-11][0] + 0.5e-9, 90e-6, 0.0, 1.2, 1.1, 3.0))
    write(tmp_path, sorted(data))
    ds_power_post.main(tmp_path)
    assert figures(capsys)["power_code8_q1_uw"] == pytest.approx(36, rel=1e-6)


@pytest.mark.parametrize("short_first", [True, False])
def test_longest_run_is_taken_either_order(short_first):
    short = [(i * 1e-9, 1.0, 0.0, 1.0, 1.0, 5.0) for i in range(3)]
    long = [(1e-6 + i * 1e-9, 2.0, 0.0, 1.0, 1.0, 5.0) for i in range(20)]
    gap = [(0.5e-6, 9.0, 0.0, 1.0, 1.0, 0.0)]
    data = short + gap + long if short_first else [(t - 2e-6, *r) for t, *r in long] + gap + short
    assert [r[1] for r in power_post.window_rows(data, 5)] == [2.0] * 20
