import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wake_post  # noqa: E402

REF = 5e6
WAKE1, PD2, WAKE2, END = 0.2e-6, 5.2e-6, 25.2e-6, 30.2e-6
FLOOR, ACTIVE = 0.54, 0.62


def synthetic(tau_floor=0.2e-6, tau_long=0.4e-6, step=2e-9, phase=0.0):
    rows = []
    for i in range(int(round(END / step)) + 1):
        t = i * step
        if t < WAKE1:
            bp, cm, en = 0.0, FLOOR, 0.0
        elif PD2 <= t < WAKE2:
            bp, cm, en = 0.0, ACTIVE - 0.05 * (1 - math.exp(-(t - PD2) / 2e-6)), 0.0
        else:
            start, tau = (WAKE2, tau_long) if t >= WAKE2 else (WAKE1, tau_floor)
            bp = 0.02 * (1 - math.exp(-(t - start) / tau)) * math.sin(2 * math.pi * REF * t + phase)
            cm, en = ACTIVE, 1.2
        rows.append((t, bp, cm, en))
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


@pytest.mark.parametrize("floor,long", [(0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)])
def test_worst_of_both_in_either_order(tmp_path, capsys, floor, long):
    write(tmp_path, synthetic(floor, long))
    out = figures(tmp_path, capsys)
    assert near(out["wake_floor_us"], floor)
    assert near(out["wake_long_us"], long)
    assert out["wake_us"] == max(out["wake_floor_us"], out["wake_long_us"])
    assert out["pd_long_us"] == pytest.approx(20.0, abs=0.01)


def test_floor_and_levels(tmp_path, capsys):
    write(tmp_path, synthetic())
    out = figures(tmp_path, capsys)
    assert out["cm_floor_v"] == pytest.approx(FLOOR, abs=1e-4)
    assert out["cm_active_v"] == pytest.approx(ACTIVE, abs=1e-4)
    assert out["cm_pd_end_v"] == pytest.approx(ACTIVE - 0.05, abs=1e-3)
    assert out["floor_gap_mv"] == pytest.approx((ACTIVE - 0.05 - FLOOR) * 1e3, abs=1.0)


@pytest.mark.parametrize("phase", [0.0, 0.3, 1.1])
def test_peaks_between_coarse_samples(phase):
    # 20 ns samples on a 5 MHz tone put a sample up to 18 degrees from the crest, 4.9 % low; the
    # parabola through the three largest comes within 0.5 %
    times = [i * 20e-9 for i in range(200)]
    values = [0.02 * math.sin(2 * math.pi * REF * t + phase) for t in times]
    peaks = wake_post.half_cycle_peaks(times, values)
    assert len(peaks) >= 35
    for _, p in peaks:
        assert p == pytest.approx(0.02, rel=5e-3)


def test_settled_level_too_soon_fails(tmp_path):
    # a wake-up slower than the window allows
    write(tmp_path, synthetic(tau_floor=3e-6))
    with pytest.raises(ValueError, match="settle"):
        wake_post.main(tmp_path)


def test_start_out_of_power_down_fails(tmp_path):
    rows = [(t, bp, cm, 1.2 if t < WAKE1 else en) for t, bp, cm, en in synthetic()]
    write(tmp_path, rows)
    with pytest.raises(ValueError, match="start in power-down"):
        wake_post.main(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        wake_post.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wake_wave.txt").write_text("time bp cm en\n0 1 2\n" * 200)
    with pytest.raises(ValueError):
        wake_post.main(tmp_path)
