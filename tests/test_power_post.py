import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power_post  # noqa: E402


def rows(currents_a, currents_d, step=1e-9, per_window=600, ripple=0.0, codes=(40, 48, 44), tone=1.0):
    """Windows 1 to 8 in turn, each preceded by unmarked samples with a large current. The search's
    code takes the given values in turn over windows 1 to 6, each after a 3 ns glitch between bits."""
    out, t = [], 0.0
    for mark in range(1, 9):
        for i in range(100 + per_window):
            marked = i >= 100
            wobble = ripple * math.sin(2 * math.pi * i / 200)
            ia = currents_a[mark] * (1 + wobble) if marked else 1e-3
            idd = currents_d[mark] if marked else 1e-3
            part = min(len(codes) - 1, int(len(codes) * ((mark - 1) * 700 + i) / (6 * 700))) if mark <= 6 else -1
            code = codes[part]
            if mark <= 6 and part > 0 and ((mark - 1) * 700 + i) % (6 * 700 // len(codes)) < 3:
                code = 127
            out.append((t, ia, idd, 1.2, 1.2, float(mark) if marked else 0.0, 1.2 * tone if mark <= 6 else 0.0, 1.2 * code))
            t += step
    return out


def write(folder, data, settled=(0.16e-6, 0.01e-6)):
    (folder / "power_wave.txt").write_text(
        "time ia id va vd mark search_tone code\n" + "".join(" ".join(f"{x:.9e}" for x in r) + "\n" for r in data)
    )
    if settled is not None:
        (folder / "power_pd_op.txt").write_text(f"vdda ia id\n 1.2e+00 {settled[0]:.9e} {settled[1]:.9e}\n")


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
    assert out["search_code_steps"][0] == 2
    assert out["search_tone_share"][0] == pytest.approx(1.0, abs=1e-3)
    # analog supply settled from the operating point, digital from the windows or the operating point
    assert out["pd_vdda_ua"][0] == pytest.approx(0.16, rel=1e-3)
    assert out["pd_window_vdda_ua"][0] == pytest.approx(0.15, rel=1e-3)
    assert out["pd_ref_ua"][0] == pytest.approx(0.46, rel=1e-3)
    assert out["pd_stopped_ua"][0] == pytest.approx(0.18, rel=1e-3)
    assert out["pd_ua"][0] == pytest.approx(0.46, rel=1e-3)
    assert len(out["power_uw"]) == 6


@pytest.mark.parametrize("running,settled,worst", [(0.3e-6, 0.01e-6, 0.46), (0.01e-6, 0.5e-6, 0.66)])
def test_worse_of_the_two_ref_cases(tmp_path, capsys, running, settled, worst):
    idd = {m: 2e-6 for m in range(1, 9)}
    idd[7], idd[8] = running, 0.02e-6
    write(tmp_path, rows({m: 30e-6 for m in range(1, 9)}, idd), settled=(0.16e-6, settled))
    power_post.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["pd_ua"]) == pytest.approx(worst, rel=1e-3)


def test_no_code_step_with_the_tone_fails(tmp_path):
    write(tmp_path, rows({m: 30e-6 for m in range(1, 9)}, {m: 2e-6 for m in range(1, 9)}, tone=0.0))
    with pytest.raises(ValueError, match="no code step"):
        power_post.main(tmp_path)


def test_missing_operating_point_fails(tmp_path):
    write(tmp_path, rows({m: 30e-6 for m in range(1, 9)}, {m: 2e-6 for m in range(1, 9)}), settled=None)
    with pytest.raises(OSError):
        power_post.main(tmp_path)


def test_unmarked_samples_are_ignored():
    data = rows({m: 1e-6 for m in range(1, 9)}, {m: 0.0 for m in range(1, 9)})
    assert power_post.window_average(data, 3, lambda r: r[1]) == pytest.approx(1e-6, rel=1e-9)


def test_lone_sample_on_a_ramp_is_dropped():
    data = rows({m: 1e-6 for m in range(1, 9)}, {m: 0.0 for m in range(1, 9)})
    # a time point on the marker's ramp up to window 6 lands within 0.01 of 1, far from window 1
    ramp = next(i for i, r in enumerate(data) if r[5] == 6.0) - 1
    data[ramp] = (data[ramp][0], 90e-6, 0.0, 1.2, 1.2, 1.0, 1.2, 48.0)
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
    (tmp_path / "power_pd_op.txt").write_text("vdda ia id\n1.2 1e-7 1e-8\n")
    with pytest.raises(ValueError):
        power_post.main(tmp_path)
