import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import duitune_model as model  # noqa: E402
import search  # noqa: E402
from test_model import record, write  # noqa: E402

QUIET = {"1": 1e-7, "2": 1e-7, "5": 1e-7, "10": 1e-7}


@pytest.fixture
def corner(tmp_path):
    data = record()
    data["noise_v"] = QUIET
    return model.load(write(tmp_path, data))


def slicer(sigma=2e-3):
    return model.Slicer(sigma_v=sigma, residual_sigma_v=0.0, trim_step_v=0.7e-3)


def test_search_finds_the_code_nearest_the_reference(corner):
    for code in (3, 12, 20, 27):
        f_ref = corner.f0(code) * 1.01
        result = search.Part(corner, slicer(), 0.0, f_ref).search()
        assert (result.code, result.range_err) == (code, False)
        assert search.zero_phase_code(corner, f_ref) == code


def test_references_outside_the_range_raise_range_err(corner):
    high = search.Part(corner, slicer(), 0.0, corner.f0(31) * 1.3).search()
    low = search.Part(corner, slicer(), 0.0, corner.f0(1) * 0.7).search()
    assert (high.code, high.range_err) == (31, True)
    assert (low.code, low.range_err) == (1, True)


def test_trim_cancels_the_offset_to_within_a_step(corner):
    for offset in (5e-3, -5e-3):
        part = search.Part(corner, slicer(), offset, 1e6)
        trim = part.trim_search()
        assert abs(offset + slicer().trim_v(trim)) <= 0.7e-3
        assert bool(trim & 16) == (offset > 0)


def test_trim_rescues_an_offset_larger_than_the_tone(corner):
    f_ref = corner.f0(16) * 1.01
    untrimmed = search.Part(corner, slicer(), 8e-3, f_ref).search(trimmed=False)
    trimmed = search.Part(corner, slicer(), 8e-3, f_ref).search(trimmed=True)
    assert trimmed.code == 16
    assert untrimmed.code != 16


def test_yield_share_counts_parts_inside_the_window(corner):
    f_ref = corner.f0(16) * 1.03
    share, worst = search.yield_share(corner, slicer(1e-3), f_ref, parts=20, seed=3)
    assert share == 1.0 and worst == pytest.approx(100 * (1 - 1 / 1.03), rel=0.01)
    share, worst = search.yield_share(corner, slicer(1e-3), f_ref, parts=20, seed=3, window_pct=1.0)
    assert share == 0.0


def test_read_values_fails_on_a_missing_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntrim_range,tt,10.7,mV,schematic\n")
    assert search.read_values(path, "trim_range") == {"tt": [10.7]}
    with pytest.raises(ValueError):
        search.read_values(path, "slicer_offset")
    path.write_text("row,where,value,unit,netlist\ntrim_range,tt,ten,mV,schematic\n")
    with pytest.raises(ValueError):
        search.read_values(path, "trim_range")


def test_offset_sigma_reads_the_row_in_volts():
    assert search.offset_sigma({"tt, sigma of 30 samples": [2.47]}) == (pytest.approx(2.47e-3), 30)
    with pytest.raises(ValueError):
        search.offset_sigma({"tt": [2.47]})
    with pytest.raises(ValueError):
        search.offset_sigma({"tt, sigma of 3 samples": [2.47]})


def test_one_step_short_keeps_the_untrimmed_reading():
    step = slicer().trim_step_v
    for offset, trim in ((5e-3, 0b10111), (-5e-3, 0b00111), (0.3e-3, 0b10000), (-0.3e-3, 0b00000)):
        residual = offset + slicer().trim_v(search.one_step_short(trim))
        assert (residual > 0) == (offset > 0)
        assert abs(residual) >= step * 0.99 or abs(offset) < step
