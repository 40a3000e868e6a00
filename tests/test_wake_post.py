import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wake_post  # noqa: E402

STEP = 2e-9
REF = 5e6
PD1, WAKE1, PD2, WAKE2, END = 0.8e-6, 1.4e-6, 4.0e-6, 24.0e-6, 26.6e-6


def synthetic(tau_short=0.2e-6, tau_long=0.4e-6):
    rows = []
    for i in range(int(round(END / STEP)) + 1):
        t = i * STEP
        if PD1 <= t < WAKE1 or PD2 <= t < WAKE2:
            bp, en = 0.0, 0.0
        else:
            start, tau = (WAKE2, tau_long) if t >= WAKE2 else (WAKE1, tau_short) if t >= WAKE1 else (0.0, 1e-12)
            bp = 0.02 * (1 - math.exp(-(t - start) / tau)) * math.sin(2 * math.pi * REF * t)
            en = 1.2
        rows.append((t, bp, 0.6, en))
    return rows


def write(folder, rows):
    text = "time bp cm en\n" + "".join(" ".join(f"{x:.10e}" for x in r) + "\n" for r in rows)
    (folder / "wake_wave.txt").write_text(text)


def figures(folder, capsys):
    wake_post.main(folder)
    return {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def settle_for(tau):
    """Time at which a tone rising as 1 - exp(-t/tau) comes within 1 dB; the figure is the next
    half-cycle peak, up to half a period later."""
    return -tau * math.log(1 - 10 ** (-1 / 20))


def near(figure_us, tau):
    return settle_for(tau) * 1e6 - 0.005 <= figure_us <= (settle_for(tau) + 0.5 / REF) * 1e6 + 0.005


@pytest.mark.parametrize("short,long", [(0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)])
def test_worst_of_both_in_either_order(tmp_path, capsys, short, long):
    write(tmp_path, synthetic(short, long))
    out = figures(tmp_path, capsys)
    assert near(out["wake_short_us"], short)
    assert near(out["wake_long_us"], long)
    assert out["wake_us"] == max(out["wake_short_us"], out["wake_long_us"])
    assert out["pd_short_us"] == pytest.approx(0.6, abs=0.01)
    assert out["pd_long_us"] == pytest.approx(20.0, abs=0.01)


def test_one_power_down_fails(tmp_path):
    rows = [(t, bp, cm, 1.2 if t >= PD2 else en) for t, bp, cm, en in synthetic()]
    write(tmp_path, rows)
    with pytest.raises(ValueError, match="two power-downs"):
        wake_post.main(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        wake_post.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wake_wave.txt").write_text("time bp cm en\n0 1 2\n" * 200)
    with pytest.raises(ValueError):
        wake_post.main(tmp_path)
