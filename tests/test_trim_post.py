import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_post  # noqa: E402
from test_slicer_post import fine_ramp, steps, write_table  # noqa: E402


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_residual_known_answer(tmp_path, capsys):
    write_table(tmp_path / trim_post.RESIDUAL_TABLE, fine_ramp(-0.42e-3))
    assert trim_post.main(["trim_post.py", "residual", str(tmp_path)]) == 0
    assert figures(capsys)["residual_mv"] == pytest.approx(-0.42, abs=0.016)


def write_range(folder, zero, positive, negative, delays=((6e-9, 3e-9), (3e-9, 8e-9))):
    write_table(folder / trim_post.ZERO_TABLE, fine_ramp(zero))
    write_table(folder / trim_post.POS_TABLE, fine_ramp(positive))
    write_table(folder / trim_post.NEG_TABLE, fine_ramp(negative))
    write_table(folder / trim_post.STEP_POS_TABLE, steps(*delays[0]))
    write_table(folder / trim_post.STEP_NEG_TABLE, steps(*delays[1]))


def test_range_known_answer(tmp_path, capsys):
    write_range(tmp_path, 1.0e-3, -10.0e-3, 13.5e-3)
    assert trim_post.main(["trim_post.py", "range", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["shift_pos_mv"] == pytest.approx(11.0, abs=0.03)
    assert printed["shift_neg_mv"] == pytest.approx(12.5, abs=0.03)
    assert printed["range_mv"] == pytest.approx(11.0, abs=0.03)
    assert printed["step_mv"] == pytest.approx(23.5 / 30, abs=0.002)
    assert printed["delay_trim_pos_ns"] == pytest.approx(6.0, abs=0.1)
    assert printed["delay_trim_neg_ns"] == pytest.approx(8.0, abs=0.1)


def test_range_is_negative_when_the_sign_is_swapped(tmp_path, capsys):
    write_range(tmp_path, 1.0e-3, 12.0e-3, -10.0e-3)
    assert trim_post.main(["trim_post.py", "range", str(tmp_path)]) == 0
    assert figures(capsys)["range_mv"] == pytest.approx(-11.0, abs=0.03)


def test_fails_without_a_table(tmp_path, capsys):
    write_table(tmp_path / trim_post.ZERO_TABLE, fine_ramp(0.0))
    write_table(tmp_path / trim_post.POS_TABLE, fine_ramp(-10e-3))
    assert trim_post.main(["trim_post.py", "range", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert trim_post.NEG_TABLE in captured.err


def test_fails_without_a_step_table(tmp_path, capsys):
    write_range(tmp_path, 1.0e-3, -10.0e-3, 13.5e-3)
    (tmp_path / trim_post.STEP_NEG_TABLE).unlink()
    assert trim_post.main(["trim_post.py", "range", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert trim_post.STEP_NEG_TABLE in captured.err


def test_fails_on_a_garbled_table(tmp_path, capsys):
    write_table(tmp_path / trim_post.RESIDUAL_TABLE, fine_ramp(0.0)[:40], header="time v(dec)")
    assert trim_post.main(["trim_post.py", "residual", str(tmp_path)]) == 1
    assert "columns" in capsys.readouterr().err


def test_fails_without_a_mode(tmp_path, capsys):
    assert trim_post.main(["trim_post.py", str(tmp_path)]) == 2
    assert "usage" in capsys.readouterr().err
