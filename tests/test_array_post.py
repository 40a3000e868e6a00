import math
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import array_post  # noqa: E402

FREQUENCY = 1e6


def write_point(path, currents):
    """One AC point as ngspice's wrdata writes it: frequency, then real and imaginary parts."""
    header = "frequency" + " i i" * len(currents)
    values = [f"{FREQUENCY:.9e}"] + [f"{part:.9e}" for current in currents for part in (current.real, current.imag)]
    path.write_text(f"{header}\n{' '.join(values)}\n")


def drive_currents(cap, drive=0.5):
    """Currents in two sources driving a capacitance a side with +drive and -drive."""
    omega = 2 * math.pi * FREQUENCY
    return complex(0, -omega * cap * drive), complex(0, omega * cap * drive)


def write_bench(folder, gu=2.3e-6, cin=460e-15, cout=140e-15, bend=None, half=0.5, quarter=0.25):
    for code in array_post.ALL_CODES:
        gm = gu * code * (bend(code) if bend else 1)
        write_point(folder / f"array_in_code{code}.txt", [complex(gm), complex(-gm), *drive_currents(cin)])
    for name, share in (("half", half), ("quarter", quarter)):
        gm = gu * share
        write_point(folder / f"array_in_{name}.txt", [complex(gm), complex(-gm), *drive_currents(cin)])
    for code in (1, 31):
        write_point(folder / f"array_out_code{code}.txt", drive_currents(cout))


def figures(folder):
    result = subprocess.run([sys.executable, str(BENCHES / "array_post.py"), str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_known_gm_and_capacitance(tmp_path):
    write_bench(tmp_path)
    found = figures(tmp_path)
    assert found["gm_code31_us"] == pytest.approx(31 * 2.3, rel=1e-6)
    assert found["gm_code1_us"] == pytest.approx(2.3, rel=1e-6)
    assert found["cin_code31_ff"] == pytest.approx(460, rel=1e-6)
    assert found["cout_code1_ff"] == pytest.approx(140, rel=1e-6)
    assert found["gm_lin_err_pct"] == pytest.approx(0, abs=1e-6)


def test_one_code_off_line(tmp_path):
    # code 20 is 2 % high; the mean over 24 codes moves by 2/24 %
    write_bench(tmp_path, bend=lambda code: 1.02 if code == 20 else 1.0)
    mean = (23 + 1.02) / 24
    assert figures(tmp_path)["gm_lin_err_pct"] == pytest.approx((1.02 / mean - 1) * 100, rel=1e-6)


def test_sign_of_transconductance():
    assert array_post.transconductance(complex(1e-6), complex(-1e-6)) > 0


def test_missing_code_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "array_in_code17.txt").unlink()
    result = subprocess.run([sys.executable, str(BENCHES / "array_post.py"), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "array_in_code17" in result.stdout


def test_garbled_row_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "array_out_code31.txt").write_text("frequency i i\n1e6 0.5\n")
    with pytest.raises(ValueError):
        array_post.main(tmp_path)


def test_negative_gm_fails():
    with pytest.raises(ValueError):
        array_post.linearity_error_pct({8: -1e-6, 9: -1.1e-6})


def test_fractional_slices(tmp_path):
    # a 0.1 uS offset on every code must not move the slope
    write_bench(tmp_path, bend=lambda code: 1 + 0.1e-6 / (2.3e-6 * code), half=0.55, quarter=0.2)
    found = figures(tmp_path)
    assert found["gm_unit_us"] == pytest.approx(2.3, rel=1e-6)
    assert found["half_quarters"] == pytest.approx(2.2, rel=1e-4)
    assert found["quarter_quarters"] == pytest.approx(0.8, rel=1e-4)


def test_missing_fraction_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "array_in_quarter.txt").unlink()
    result = subprocess.run([sys.executable, str(BENCHES / "array_post.py"), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "array_in_quarter" in result.stdout
    assert "quarter_quarters" not in result.stdout


def test_garbled_fraction_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "array_in_half.txt").write_text("frequency i i i i i i i i\n1e6 1e-6 0 -1e-6 0 0 0 0\n")
    with pytest.raises(ValueError):
        array_post.main(tmp_path)
