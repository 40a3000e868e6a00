import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_post  # noqa: E402

STEP = 1e-9
REF = 5e6
T_DONE, T_STOP, T_PD, T_WAKE, T_END = 15.0e-6, 17.1005e-6, 19.1005e-6, 20.1005e-6, 23.1e-6


def ring(t, f0, q, amplitude):
    alpha = 2 * math.pi * f0 / (2 * q)
    omega_d = math.sqrt((2 * math.pi * f0) ** 2 - alpha ** 2)
    return amplitude * math.exp(-alpha * t) * math.sin(omega_d * t + 0.4)


def synthetic(f0=5.2e6, q=5.0, ring_amplitude=25e-3, wake_tau=0.3e-6, cm_tau=0.1e-6, cm_step=0.05, done=True):
    rows = []
    n = int(round(T_END / STEP))
    for i in range(n + 1):
        t = i * STEP
        gate = 0.0 if T_STOP <= t < T_PD else 1.0
        en = 0.0 if T_PD <= t < T_WAKE or t < 0.2e-6 else 1.2
        tone = 0.05 * gate * math.sin(2 * math.pi * REF * (t - 100.5e-9))
        cm = 0.6
        if t < T_STOP:
            bp = 0.02 * math.sin(2 * math.pi * REF * t)
        elif t < T_PD:
            bp = ring(t - T_STOP, f0, q, ring_amplitude)
        elif t < T_WAKE:
            bp = 0.0
        else:
            bp = 0.02 * (1 - math.exp(-(t - T_WAKE) / wake_tau)) * math.sin(2 * math.pi * REF * t)
            cm = 0.6 - cm_step * math.exp(-(t - T_WAKE) / cm_tau)
        rows.append((t, bp, cm, tone, gate, en, 1.2 if done and t > T_DONE else 0.0, 0.0, 0.0, 1.2, 1.2, 0.0, 1.2, 0.0, 0.0))
    return rows


def write(folder, rows):
    text = "time bp cm in gate en done range c6 c5 c4 c3 c2 c1 c0\n" + "".join(" ".join(f"{x:.10e}" for x in r) + "\n" for r in rows)
    (folder / "loop_wave.txt").write_text(text)


def figures(folder, capsys):
    loop_post.main(folder)
    return {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("f0,q", [(5.2e6, 5.0), (4.6e6, 5.0), (5.0e6, 2.0), (9.5e6, 10.0)])
def test_ring_down_known_answer(f0, q):
    times = [i * STEP for i in range(2000)]
    f, qq = loop_post.ring_down(times, [ring(t, f0, q, 25e-3) for t in times])
    assert f == pytest.approx(f0, rel=2e-3)
    assert qq == pytest.approx(q, rel=0.03)


def test_ring_down_ignores_the_loud_start():
    alpha = 2 * math.pi * 5.2e6 / 10
    loud = math.log(25 / 6) / alpha
    times = [i * STEP for i in range(2000)]
    values = [0.02 * math.sin(2 * math.pi * 3e6 * t) if t < loud else ring(t, 5.2e6, 5.0, 25e-3) for t in times]
    f, _ = loop_post.ring_down(times, values)
    assert f == pytest.approx(5.2e6, rel=2e-3)


def test_ring_down_too_short_fails():
    times = [i * STEP for i in range(150)]
    with pytest.raises(ValueError):
        loop_post.ring_down(times, [ring(t, 5.2e6, 5.0, 4e-3) for t in times])


@pytest.mark.parametrize("f0,sign", [(5.4e6, 1), (4.6e6, -1)])
def test_main_error_sign_and_size(tmp_path, capsys, f0, sign):
    write(tmp_path, synthetic(f0=f0))
    out = figures(tmp_path, capsys)
    assert out["f0_err_pct"] == pytest.approx(sign * 8.0, abs=0.2)
    assert out["ref_mhz"] == pytest.approx(5.0, rel=1e-4)
    assert out["code_found"] == 52


def test_wake_from_the_gain(tmp_path, capsys):
    write(tmp_path, synthetic(wake_tau=0.3e-6, cm_tau=0.05e-6))
    want = 0.3 * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert figures(tmp_path, capsys)["wake_us"] == pytest.approx(want, abs=0.11)


def test_wake_from_the_common_mode(tmp_path, capsys):
    write(tmp_path, synthetic(wake_tau=0.05e-6, cm_tau=0.5e-6))
    want = 0.5 * math.log(0.05 / 0.01)
    assert figures(tmp_path, capsys)["wake_us"] == pytest.approx(want, abs=0.11)


def test_unfinished_search_fails(tmp_path):
    write(tmp_path, synthetic(done=False))
    with pytest.raises(ValueError, match="not finished"):
        loop_post.main(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        loop_post.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loop_wave.txt").write_text("time bp\n" + "1e-9 0.1\n" * 200)
    with pytest.raises(ValueError):
        loop_post.main(tmp_path)


def test_no_wake_up_fails(tmp_path):
    rows = [r[:5] + (1.2 if r[0] < T_PD else 0.0,) + r[6:] for r in synthetic()]
    write(tmp_path, rows)
    with pytest.raises(ValueError, match="wake-up"):
        loop_post.main(tmp_path)


@pytest.mark.parametrize("level", [2e-3, -2e-3, 1.2e-3])
def test_ring_down_on_a_dc_level(level):
    times = [i * STEP for i in range(1200)]
    f, q = loop_post.ring_down(times, [level + ring(t, 5.2e6, 5.0, 25e-3) for t in times])
    assert f == pytest.approx(5.2e6, rel=2e-3)
    assert q == pytest.approx(5.0, rel=0.03)


@pytest.mark.parametrize("level", [1.5e-3, -0.7e-3])
def test_settled_level_known_answer(level):
    times = [i * STEP for i in range(1200)]
    values = [level + ring(t, 4.8e6, 5.0, 25e-3) for t in times]
    assert loop_post.settled_level(values) == pytest.approx(level, abs=2e-5)


def test_settled_level_without_swings_fails():
    with pytest.raises(ValueError, match="swings"):
        loop_post.settled_level([1e-3] * 500)


def test_code_read_after_the_last_trial(tmp_path, capsys):
    rows = []
    for row in synthetic():
        t = row[0]
        bits = (1.2, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0) if t < T_STOP else (0.0, 1.2, 1.2, 1.2, 1.2, 0.0, 1.2)
        rows.append(row[:8] + bits)
    write(tmp_path, rows)
    assert figures(tmp_path, capsys)["code_found"] == 61
