import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ds_logic_power_post  # noqa: E402


def rows(search_ua=8.0, held_ua=2.0, busy_in_search=1.2, done_in_held=1.2, step=1e-9):
    """Unmarked samples with a large current, the search window, more unmarked ones, the held window."""
    out, t = [], 0.0
    for mark, current, busy, done in ((0, 100.0, 1.2, 0.0), (1, search_ua, busy_in_search, 0.0),
                                      (0, 100.0, 1.2, 0.0), (2, held_ua, 0.0, done_in_held)):
        for _ in range(300):
            out.append((t, current * 1e-6, 1.2, busy, done, float(mark)))
            t += step
    return out


def write(folder, data):
    (folder / "ds_logic_power_wave.txt").write_text(
        "time id vd vbusy vdone mark\n" + "".join(" ".join(f"{x:.9e}" for x in r) + "\n" for r in data))


def test_known_power(tmp_path, capsys):
    write(tmp_path, rows())
    ds_logic_power_post.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["logic_search_uw"]) == pytest.approx(9.6, rel=1e-6)
    assert float(out["logic_held_uw"]) == pytest.approx(2.4, rel=1e-6)


def test_search_window_without_busy_fails(tmp_path):
    write(tmp_path, rows(busy_in_search=0.0))
    with pytest.raises(ValueError, match="busy"):
        ds_logic_power_post.main(tmp_path)


def test_held_window_without_done_fails(tmp_path):
    write(tmp_path, rows(done_in_held=0.0))
    with pytest.raises(ValueError, match="done"):
        ds_logic_power_post.main(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        ds_logic_power_post.main(tmp_path)
