import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wake_10m_post  # noqa: E402

REF = 10e6
WAKE, END = 0.2e-6, 4.2e-6
VCM = 0.57


def synthetic(tau=0.3e-6, cm1_end=VCM - 0.004, cm2_end=VCM + 0.002, dip=0.05, step=1e-9):
    """A tone rising as 1 - exp(-t/tau) after enable, node 1's common mode dipping by dip and
    returning to cm1_end with the same time constant."""
    rows = []
    for i in range(int(round(END / step)) + 1):
        t = i * step
        if t < WAKE:
            rows.append((t, 0.0, VCM, 0.0, VCM, VCM))
            continue
        x = (t - WAKE) / tau
        bp = 0.02 * (1 - math.exp(-x)) * math.sin(2 * math.pi * REF * t)
        cm1 = cm1_end - dip * x * math.exp(1 - x) + (VCM - cm1_end) * math.exp(-x)
        cm2 = cm2_end + (VCM - cm2_end) * math.exp(-x)
        rows.append((t, bp, cm1, 1.14, cm2, VCM))
    return rows


def write(folder, rows):
    text = "time bp cm v(en) cm2 v(vcm)\n" + "".join(" ".join(f"{x:.10e}" for x in r) + "\n" for r in rows)
    (folder / "wake_10m_wave.txt").write_text(text)


def figures(folder, capsys):
    wake_10m_post.main(folder)
    return {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("tau", [0.15e-6, 0.3e-6])
def test_wake_time_follows_the_envelope(tmp_path, capsys, tau):
    # the tone sets the time while the dip is short: 1 dB from 1 - exp(-t/tau), up to half a period later
    write(tmp_path, synthetic(tau, dip=0.0))
    out = figures(tmp_path, capsys)
    expected = -tau * math.log(1 - 10 ** (-1 / 20))
    assert expected * 1e6 - 0.005 <= out["wake_us"] <= (expected + 0.5 / REF) * 1e6 + 0.005


def test_levels_and_dip(tmp_path, capsys):
    write(tmp_path, synthetic(0.15e-6, dip=0.05))
    out = figures(tmp_path, capsys)
    assert out["cm1_2us_mv"] == pytest.approx(-4.0, abs=0.1)
    assert out["cm2_2us_mv"] == pytest.approx(2.0, abs=0.1)
    assert out["cm1_min_v"] == pytest.approx(VCM - 0.004 - 0.05, abs=2e-3)


def test_wrong_state_fails(tmp_path):
    # node 1 settles far below vcm with no passband, a level that its own tail would call settled
    rows = [(t, 0.0002 * math.sin(2 * math.pi * REF * t), 0.05 if t > WAKE else VCM, en, cm2, vcm)
            for t, _, _, en, cm2, vcm in synthetic()]
    write(tmp_path, rows)
    with pytest.raises(ValueError, match="working state"):
        wake_10m_post.main(tmp_path)


@pytest.mark.parametrize("offset", [-0.015, 0.015])
def test_static_offset_from_vcm_is_no_wake_time(tmp_path, capsys, offset):
    # a common mode that settles 15 mV from vcm is read against its own settled level
    write(tmp_path, synthetic(0.15e-6, cm1_end=VCM + offset, dip=0.0))
    out = figures(tmp_path, capsys)
    assert out["wake_us"] < 0.5


@pytest.mark.parametrize("offset", [-0.06, 0.06])
def test_settled_level_far_from_vcm_fails(tmp_path, offset):
    write(tmp_path, synthetic(0.15e-6, cm1_end=VCM + offset, dip=0.0))
    with pytest.raises(ValueError, match="working state"):
        wake_10m_post.main(tmp_path)


def test_start_out_of_power_down_fails(tmp_path):
    write(tmp_path, [(t, bp, cm, 1.14, cm2, vcm) for t, bp, cm, _, cm2, vcm in synthetic()])
    with pytest.raises(ValueError, match="start in power-down"):
        wake_10m_post.main(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        wake_10m_post.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wake_10m_wave.txt").write_text("time bp cm v(en) cm2 v(vcm)\n0 1 2\n" * 200)
    with pytest.raises(ValueError):
        wake_10m_post.main(tmp_path)
