import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power_post  # noqa: E402


def rows(currents_a, currents_d, step=1e-9, per_window=600, ripple=0.0):
    """Windows 1 to 8 in turn, each preceded by unmarked samples with a large current."""
    out, t = [], 0.0
    for mark in range(1, 9):
        for _ in range(100):
            out.append((t, 1e-3, 1e-3, 1.2, 1.2, 0.0))
            t += step
        for i in range(per_window):
            wobble = ripple * math.sin(2 * math.pi * i / 200)
            out.append((t, currents_a[mark] * (1 + wobble), currents_d[mark], 1.2, 1.2, float(mark)))
            t += step
    return out


def write(folder, data):
    (folder / "power_wave.txt").write_text("time ia id va vd mark\n" + "".join(" ".join(f"{x:.9e}" for x in r) + "\n" for r in data))


def test_known_power_and_current(tmp_path, capsys):
    ia = {m: 30e-6 + m * 1e-6 for m in range(1, 9)}
    ia[7] = 0.2e-6
    ia[8] = 0.15e-6
    idd = {m: 2e-6 for m in range(1, 9)}
    idd[7] = 0.3e-6
    idd[8] = 0.02e-6
    write(tmp_path, rows(ia, idd, ripple=0.5))
    power_post.main(tmp_path)
    out = {}
    for line in capsys.readouterr().out.splitlines():
        key, value = line.split(" = ")
        out.setdefault(key, []).append(float(value))
    assert out["power_code1_q1_uw"][0] == pytest.approx((31e-6 + 2e-6) * 1.2e6, rel=2e-3)
    assert out["power_code1_q10_uw"][0] == pytest.approx((36e-6 + 2e-6) * 1.2e6, rel=2e-3)
    assert out["pd_ua"][0] == pytest.approx(0.5, rel=1e-3)
    assert out["pd_vddd_ua"][0] == pytest.approx(0.3, rel=1e-3)
    assert out["pd_stopped_ua"][0] == pytest.approx(0.17, rel=1e-3)
    assert out["pd_stopped_vddd_ua"][0] == pytest.approx(0.02, rel=1e-3)
    assert len(out["power_uw"]) == 6


def test_unmarked_samples_are_ignored():
    data = rows({m: 1e-6 for m in range(1, 9)}, {m: 0.0 for m in range(1, 9)})
    assert power_post.window_average(data, 3, lambda r: r[1]) == pytest.approx(1e-6, rel=1e-9)


def test_lone_sample_on_a_ramp_is_dropped():
    data = rows({m: 1e-6 for m in range(1, 9)}, {m: 0.0 for m in range(1, 9)})
    # a time point on the marker's ramp up to window 6 lands within 0.01 of 1, far from window 1
    ramp = next(i for i, r in enumerate(data) if r[5] == 6.0) - 1
    data[ramp] = (data[ramp][0], 90e-6, 0.0, 1.2, 1.2, 1.0)
    assert power_post.window_average(data, 1, lambda r: r[1]) == pytest.approx(1e-6, rel=1e-9)


@pytest.mark.parametrize("missing", [7, 8])
def test_missing_window_fails(tmp_path, missing):
    data = [r for r in rows({m: 1e-6 for m in range(1, 9)}, {m: 0.0 for m in range(1, 9)}) if r[5] != float(missing)]
    write(tmp_path, data)
    with pytest.raises(ValueError, match=f"window {missing}"):
        power_post.main(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        power_post.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "power_wave.txt").write_text("time ia\n1e-9 2e-6\n")
    with pytest.raises(ValueError):
        power_post.main(tmp_path)
