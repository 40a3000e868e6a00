import cmath
import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import duitune_model as model  # noqa: E402

GU = 2e-6
C = 1e-12


def ideal_array(gu, c_in=0.0, c_out=0.0, g_out=0.0, half=0.5, quarter=0.25):
    """Slices of transconductance gu, inverting as the drawn slices are, with fixed port loads; the
    half and quarter slices carry the given shares of gu."""

    def with_gm(slices):
        return {"y11": [0.0, c_in], "y12": [0.0, 0.0], "y21": [-slices * gu, 0.0], "y22": [g_out, c_out]}

    return {"code0": with_gm(0), "code31": with_gm(31), "half": with_gm(half), "quarter": with_gm(quarter)}


def record(q_gu=None, gyrator_sign=1):
    q_gu = q_gu or {q: GU / q for q in model.Q_SETTINGS}
    gm3 = ideal_array(GU)
    gm4 = ideal_array(GU)
    gm4["code31"]["y21"][0] *= gyrator_sign
    return {
        "corner": "ideal",
        "gm1": {f"q{q}": ideal_array(g) for q, g in q_gu.items()},
        "gm2": {f"q{q}": ideal_array(g) for q, g in q_gu.items()},
        "gm3": gm3,
        "gm4": gm4,
        "node1": [0.0, C],
        "node2": [0.0, C],
        "noise_v": {"1": 1e-4, "2": 1e-4, "5": 1e-4, "10": 1e-4},
        "sample_delay_s": 0.0,
    }


def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def test_ideal_gm_c_resonator(tmp_path):
    corner = model.load(write(tmp_path, record()))
    for code in (32, 64, 124, 127, 5, 6, 7):
        assert corner.f0(code) == pytest.approx(code / 4 * GU / (2 * math.pi * C), rel=2e-3)
    assert corner.quality(64, 5) == pytest.approx(5, rel=0.02)
    assert corner.quality(64, 1) == pytest.approx(1, rel=0.02)
    assert corner.centre_gain(64, 2) == pytest.approx(1, rel=0.01)
    assert (model.TOP_CODE, model.CODES) == (127, range(1, 128))


def test_code_bits_enable_whole_half_and_quarter_slices():
    assert model.slices(0b1011011) == (22, 1, 1)
    assert model.slices(0b0000010) == (0, 1, 0)
    assert model.slices(127) == (31, 1, 1)


def test_fractional_slices_are_measured_not_assumed(tmp_path):
    data = record()
    for name in ("gm3", "gm4"):
        data[name]["half"] = ideal_array(GU, half=0.44)["half"]
        data[name]["quarter"] = ideal_array(GU, quarter=0.24)["quarter"]
    corner = model.load(write(tmp_path, data))
    unit = GU / (2 * math.pi * C)
    assert corner.f0(4 * 10 + 2) == pytest.approx(10.44 * unit, rel=2e-3)
    assert corner.f0(4 * 10 + 1) == pytest.approx(10.24 * unit, rel=2e-3)
    assert corner.f0(4 * 10 + 3) == pytest.approx(10.68 * unit, rel=2e-3)


def test_residual_capacitance_lowers_f0_at_full_code(tmp_path):
    data = record()
    for name in ("gm3", "gm4"):
        data[name]["code31"]["y22"][1] += 0.01 * C
    corner = model.load(write(tmp_path, data))
    ideal = 31 * GU / (2 * math.pi * C)
    assert corner.f0(124) == pytest.approx(ideal / 1.01, rel=2e-3)
    assert corner.f0(4) == pytest.approx(ideal / 31 / (1 + 0.01 / 31), rel=2e-3)


def test_edge_sample_leads_below_resonance_and_lags_above(tmp_path):
    corner = model.load(write(tmp_path, record()))
    f64 = corner.f0(64)
    assert corner.edge_sample(64, 5, 0.8 * f64, 0.03) > 0
    assert corner.edge_sample(64, 5, 1.25 * f64, 0.03) < 0
    assert abs(corner.edge_sample(64, 5, f64, 0.03)) < 1e-3 * 0.03
    assert corner.code_nearest(f64 * 81 / 64) == 81
    assert corner.code_nearest(corner.f0(127) * 1.2) == 127


def test_sampling_instant_delays_every_component(tmp_path):
    data = record()
    data["sample_delay_s"] = 5e-9
    late = model.load(write(tmp_path, data))
    on_time = model.load(write(tmp_path, record()))
    f = on_time.f0(64) * 1.1
    harmonics = ((3, 1 / 3, 0.0),)
    turn = 2 * math.pi * f * 5e-9
    assert late.edge_sample(64, 5, f, 0.03, harmonics=harmonics) == pytest.approx(
        on_time.edge_sample(64, 5, f, 0.03, phase=turn, harmonics=((3, 1 / 3, 3 * turn),)), rel=1e-9)
    assert late.edge_sample(64, 5, on_time.f0(64), 0.03) > 0.01 * 0.03


def test_slicer_trim_sign():
    slicer = model.load_slicer({"sigma_v": 2e-3, "residual_sigma_v": 4e-4, "trim_step_v": 7e-4})
    assert slicer.trim_v(0b00011) == pytest.approx(3 * 7e-4)
    assert slicer.trim_v(0b10011) == pytest.approx(-3 * 7e-4)


def test_gyrator_of_wrong_sign_has_no_resonance(tmp_path):
    corner = model.load(write(tmp_path, record(gyrator_sign=-1)))
    with pytest.raises(ValueError):
        corner.f0(16)


@pytest.mark.parametrize("drop", (("gm3", "code31", "y21"), ("gm4", "half"), ("gm2", "q5", "quarter"),
                                  ("sample_delay_s",)))
def test_missing_entry_fails(tmp_path, drop):
    data = record()
    target = data
    for key in drop[:-1]:
        target = target[key]
    del target[drop[-1]]
    with pytest.raises(KeyError):
        model.load(write(tmp_path, data))


def test_garbled_value_fails(tmp_path):
    data = record()
    data["node1"] = ["1e-12x", 0.0]
    with pytest.raises(ValueError):
        model.load(write(tmp_path, data))


def test_tone_source_lags_by_its_rc(tmp_path):
    data = record()
    c_in = 0.2e-12
    for q in model.Q_SETTINGS:
        for code in ("code0", "code31", "half", "quarter"):
            data["gm1"][f"q{q}"][code]["y11"] = [0.0, c_in]
    corner = model.load(write(tmp_path, data))
    f = corner.f0(64)
    lag = cmath.phase(corner.tone_response(64, 5, f) / corner.response(64, 5, f))
    assert lag == pytest.approx(-math.atan(2 * math.pi * f * 2 * model.SOURCE_OHM * c_in), rel=1e-3)
