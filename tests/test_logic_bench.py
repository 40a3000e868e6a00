import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import duitune_model as model  # noqa: E402
import run_logic  # noqa: E402
import slicer_model  # noqa: E402

STEP = 0.7e-3


def line_samples(crossing, slope=1e-3):
    return [slope * (code - crossing) for code in slicer_model.CODES]


@dataclass
class FlatCorner:
    """Every code and Q gives the same tone sample and envelope decay."""

    sample: float
    left: float
    noise_v: dict = field(default_factory=lambda: {1: 0.0, 2: 0.0, 5: 0.0})

    def edge_sample(self, code, q, f_ref, amplitude):
        return self.sample * amplitude / slicer_model.TONE_V

    def settling(self, code, q, cycles, f_ref):
        return self.left ** (2 * cycles)


def slicer(sample=4e-3, left=0.5, offset=0.0, tone=True):
    return slicer_model.Slicer(slicer_model.Filter(FlatCorner(sample, left)), model.Slicer(2.5e-3, 0.4e-3, STEP),
                               offset, 5e6, "test", tone)


# zero-phase codes

def test_crossing_bracketed_by_two_codes():
    assert slicer_model.zero_phase_codes(line_samples(12.4)) == ({12, 13}, False)
    assert slicer_model.zero_phase_codes(line_samples(1.5)) == ({1, 2}, False)


def test_reference_outside_the_range_gives_the_end_stop():
    assert slicer_model.zero_phase_codes(line_samples(0.5)) == ({1}, True)
    assert slicer_model.zero_phase_codes(line_samples(127.5)) == ({127}, True)


def test_samples_under_the_floor_carry_no_sign():
    samples = line_samples(127.5)
    samples[0] = 0.2 * slicer_model.FLOOR_V
    assert slicer_model.zero_phase_codes(samples) == ({127}, True)
    samples = line_samples(60.0)
    assert samples[59] == 0.0
    assert slicer_model.zero_phase_codes(samples) == ({59, 60, 61}, False)
    with pytest.raises(ValueError):
        slicer_model.zero_phase_codes([0.0] * len(slicer_model.CODES))


def test_lead_to_lag_crossing_fails():
    with pytest.raises(ValueError):
        slicer_model.zero_phase_codes(line_samples(12.4, slope=-1e-3))


def test_missing_or_garbled_samples_fail():
    with pytest.raises(ValueError):
        slicer_model.zero_phase_codes(line_samples(12.4)[:-1])
    samples = line_samples(12.4)
    samples[5] = math.nan
    with pytest.raises(ValueError):
        slicer_model.zero_phase_codes(samples)


def test_residual_moves_the_lock_past_a_small_sample():
    samples = line_samples(12.4)
    samples[11] = -0.2e-3
    accepted = {12, 13}
    assert slicer_model.tolerance_codes(samples, accepted, 0.3e-3, 0.05e-3) == {11}
    assert slicer_model.tolerance_codes(samples, accepted, -0.3e-3, 0.05e-3) == set()
    assert slicer_model.tolerance_codes(samples, accepted, 0.1e-3, 0.05e-3) == {11}
    assert slicer_model.tolerance_codes(samples, accepted, 0.1e-3, 0.03e-3) == set()


# decisions

def test_envelope_settles_to_the_tone_sample():
    part = slicer(sample=4e-3, left=0.5)
    part.advance(16, 5, 1)
    assert part.envelope == pytest.approx(2e-3)
    for _ in range(40):
        part.advance(16, 5, 1)
    assert part.envelope == pytest.approx(4e-3)
    part.advance(16, 5, 0)
    assert part.envelope == pytest.approx(2e-3)


def test_tone_inverted_at_the_falling_edge_and_offset_not():
    part = slicer(sample=4e-3, left=0.0, offset=1e-3)
    part.advance(16, 5, 1)
    assert part.input_v(True, 5, 0) == pytest.approx(5e-3)
    assert part.input_v(False, 5, 0) == pytest.approx(-3e-3)
    assert part.decide(True, 5, 0) and not part.decide(False, 5, 0)


def test_trim_sign():
    part = slicer(sample=0.0, offset=1e-3)
    assert part.input_v(True, 5, 0b00011) == pytest.approx(1e-3 + 3 * STEP)
    assert part.input_v(True, 5, 0b10011) == pytest.approx(1e-3 - 3 * STEP)
    assert part.residual_v(0b10001) == pytest.approx(1e-3 - STEP)


def test_missing_tone_leaves_the_offset_alone():
    part = slicer(sample=4e-3, left=0.0, offset=-1e-3, tone=False)
    part.advance(16, 5, 1)
    assert part.input_v(True, 5, 0) == pytest.approx(-1e-3)


def test_missing_noise_figure_fails():
    with pytest.raises(KeyError):
        slicer().input_v(True, 3, 0)


def test_part_offset_fixed_and_scaled():
    assert slicer_model.part_offset(2e-3, 1) == pytest.approx(2 * slicer_model.part_offset(1e-3, 1))
    assert slicer_model.part_offset(1e-3, 1) == slicer_model.part_offset(1e-3, 1)
    assert slicer_model.part_offset(1e-3, 1) != slicer_model.part_offset(1e-3, 2)


# results of the two simulations

RESULTS = """<testsuites><testsuite name="test_logic">
<testcase classname="test_logic" name="lock_across_range" />
<testcase classname="test_logic" name="missing_tone"><failure message="2 failed cases" /></testcase>
<testcase classname="test_logic" name="abort_on_en_low"><error message="stopped" /></testcase>
</testsuite></testsuites>"""


def test_results_counted():
    outcomes = run_logic.count_results(RESULTS, 3)
    assert outcomes == {"lock_across_range": None, "missing_tone": "2 failed cases", "abort_on_en_low": "stopped"}


def test_results_short_of_the_module_fail():
    with pytest.raises(ValueError):
        run_logic.count_results(RESULTS, 4)
    with pytest.raises(ElementTree.ParseError):
        run_logic.count_results(RESULTS[:-20], 3)


def test_tests_in_the_module_counted():
    assert run_logic.expected_tests("@cocotb.test()\nasync def a(dut):\n\n@cocotb.test()\nasync def b(dut):\n") == 2
    with pytest.raises(ValueError):
        run_logic.expected_tests("async def a(dut):\n")


def test_reset_verdict():
    assert run_logic.reset_verdict("reset test: 0 unknown\nPASS reset_test\n")
    assert not run_logic.reset_verdict("FAIL sfall is x\nFAIL reset_test\n")
    with pytest.raises(ValueError):
        run_logic.reset_verdict("reset test: timed out\n")
    with pytest.raises(ValueError):
        run_logic.reset_verdict("PASS reset_test\nFAIL reset_test\n")


def test_slicer_record_required(tmp_path):
    params = tmp_path / "model.json"
    slicer = {"sigma_v": 1, "residual_sigma_v": 2, "trim_step_v": 3}
    params.write_text(json.dumps({"corner": "tt", "slicer": slicer}))
    assert run_logic.read_params(params)["slicer"]["trim_step_v"] == 3
    params.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(ValueError):
        run_logic.read_params(params)
    del slicer["residual_sigma_v"]
    params.write_text(json.dumps({"corner": "tt", "slicer": slicer}))
    with pytest.raises(ValueError):
        run_logic.read_params(params)
    with pytest.raises(OSError):
        run_logic.read_params(tmp_path / "missing.json")
