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
    for code in (3, 12, 17, 47, 48, 63, 64, 65, 81, 100, 113, 126):
        f_ref = (corner.f0(code) + corner.f0(code + 1)) / 2
        result = search.Part(corner, slicer(), 0.0, f_ref).search()
        assert (result.code, result.range_err) == (code, False)
        assert search.zero_phase_code(corner, f_ref) == code


def test_references_outside_the_range_raise_range_err(corner):
    high = search.Part(corner, slicer(), 0.0, corner.f0(127) * 1.3).search()
    low = search.Part(corner, slicer(), 0.0, corner.f0(1) * 0.7).search()
    assert (high.code, high.range_err) == (127, True)
    assert (low.code, low.range_err) == (1, True)


class Scripted(search.Part):
    """A part whose decisions come from a list, recording each code trial and its Q."""

    def __init__(self, corner, decisions):
        super().__init__(corner, slicer(), 0.0, 1e6)
        self.decisions = list(decisions)
        self.trials = []

    def trial(self, code, q, wait, trim, tone_on, early=True):
        self.trials.append((code, q, wait))
        lead = self.decisions.pop(0)
        self.fall_lead = not lead
        return lead

    def trim_search(self):
        return 0


def test_window_at_q5_starts_16_codes_below_the_upper_bits(corner):
    # upper bits: 64 lags, 96 leads, 80 lags, so u = 80 and the window starts at 64
    part = Scripted(corner, [False, True, False] + [True, False, True, True, False] + [False])
    result = part.search()
    assert part.trials[:3] == [(64, 1, 3), (96, 2, 4), (80, 2, 4)]
    assert [code for code, _, _ in part.trials[3:8]] == [80, 72, 76, 74, 73]
    assert all(q == 5 and wait == 8 for _, q, wait in part.trials[3:])
    # a = 8 + 1, approx 73 is odd, so the repair tries 74, which lags
    assert part.trials[8][0] == 74
    assert (result.code, result.range_err) == (74, False)


def test_window_from_zero_when_the_upper_bits_find_nothing(corner):
    part = Scripted(corner, [True, True, True] + [True] * 5 + [True])
    result = part.search()
    assert [code for code, _, _ in part.trials[3:8]] == [16, 8, 4, 2, 1]
    assert part.trials[8][0] == 2
    assert (result.code, result.range_err) == (1, True)


def test_top_of_the_window_ends_at_the_top_code(corner):
    part = Scripted(corner, [False, False, False] + [False] * 5)
    result = part.search()
    assert [code for code, _, _ in part.trials[3:8]] == [112, 120, 124, 126, 127]
    assert (result.code, result.range_err, len(part.trials)) == (127, True, 8)


def test_a_search_without_its_tone_keeps_the_held_code(corner):
    f_ref = (corner.f0(40) + corner.f0(41)) / 2
    for offset in (3e-3, -3e-3):
        quiet = search.Part(corner, slicer(), offset, f_ref, search.Tone(amplitude=0.0), held=97, held_trim=0b10010)
        assert quiet.search() == search.Result(97, 0b10010, True)
    heard = search.Part(corner, slicer(), 3e-3, f_ref, held=97).search()
    assert (heard.code, heard.range_err) == (40, False)


def test_code_steps_stop_after_two_votes_that_agree(corner):
    part = search.Part(corner, slicer(), 0.0, corner.f0(64) * 1.2)
    part.trial(64, 5, 8, 0, True)
    assert part.votes == 2
    noisy = search.Part(corner, slicer(), 0.0, corner.f0(64), seed=5)
    noisy.corner.noise_v.update({5: 0.1})
    counts = set()
    for _ in range(40):
        before = noisy.votes
        noisy.trial(64, 5, 8, 0, True)
        counts.add(noisy.votes - before)
    assert counts == {2, 3}
    trim = search.Part(corner, slicer(), 0.0, 1e6)
    trim.trim_search()
    assert trim.votes == 15


def test_trim_cancels_the_offset_to_within_a_step(corner):
    for offset in (5e-3, -5e-3):
        part = search.Part(corner, slicer(), offset, 1e6)
        trim = part.trim_search()
        assert abs(offset + slicer().trim_v(trim)) <= 0.7e-3
        assert bool(trim & 16) == (offset > 0)


def test_trim_rescues_an_offset_larger_than_the_tone(corner):
    f_ref = (corner.f0(64) + corner.f0(65)) / 2
    untrimmed = search.Part(corner, slicer(), 8e-3, f_ref).search(trimmed=False)
    trimmed = search.Part(corner, slicer(), 8e-3, f_ref).search(trimmed=True)
    assert trimmed.code == 64
    assert untrimmed.code != 64


def test_reference_grid_holds_every_code_boundary(corner):
    grid = search.reference_grid(corner)
    assert grid[0] == 2e6 and grid[-1] == 10e6
    inside = [code for code in model.CODES if 2e6 < corner.f0(code) < 10e6]
    for code in inside[1:]:
        assert any(corner.f0(code) * 0.999 < f < corner.f0(code) for f in grid)
        assert any(corner.f0(code) < f < corner.f0(code) * 1.001 for f in grid)


def test_lock_range_error_is_under_one_quarter_step(corner):
    found = search.lock_range(corner, slicer(), search.reference_grid(corner, 3e6, 6e6))
    for f_ref, code, error in found:
        assert corner.f0(code) <= f_ref * 1.003
        assert corner.f0(code + 1) > f_ref * 0.997
    changes = [(below, above) for below, above in zip(found, found[1:]) if below[1] != above[1]]
    assert len(changes) >= 20
    assert all(above[0] / below[0] - 1 <= 1e-6 for below, above in changes)


def test_yield_share_counts_parts_inside_the_window(corner):
    f_ref = (corner.f0(64) + corner.f0(65)) / 2
    share, worst = search.yield_share(corner, slicer(1e-3), f_ref, parts=20, seed=3)
    assert share == 1.0 and worst == pytest.approx(100 * (1 - corner.f0(64) / f_ref), rel=0.01)
    share, worst = search.yield_share(corner, slicer(1e-3), f_ref, parts=20, seed=3, window_pct=0.5)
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
