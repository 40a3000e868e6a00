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


def ideal_array(gu, c_in=0.0, c_out=0.0, g_out=0.0):
    """Slices of transconductance gu, inverting as the drawn slices are, with fixed port loads."""
    zero = [0.0, 0.0]
    at_zero = {"y11": [0.0, c_in], "y12": zero, "y21": zero, "y22": [g_out, c_out]}
    at_full = {"y11": [0.0, c_in], "y12": zero, "y21": [-31 * gu, 0.0], "y22": [g_out, c_out]}
    return {"code0": at_zero, "code31": at_full}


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
    }


def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def test_ideal_gm_c_resonator(tmp_path):
    corner = model.load(write(tmp_path, record()))
    for code in (8, 16, 31):
        assert corner.f0(code) == pytest.approx(code * GU / (2 * math.pi * C), rel=2e-3)
    assert corner.quality(16, 5) == pytest.approx(5, rel=0.02)
    assert corner.quality(16, 1) == pytest.approx(1, rel=0.02)
    assert corner.centre_gain(16, 2) == pytest.approx(1, rel=0.01)


def test_residual_capacitance_lowers_f0_at_full_code(tmp_path):
    data = record()
    for name in ("gm3", "gm4"):
        data[name]["code31"]["y22"][1] += 0.01 * C
    corner = model.load(write(tmp_path, data))
    ideal = 31 * GU / (2 * math.pi * C)
    assert corner.f0(31) == pytest.approx(ideal / 1.01, rel=2e-3)
    assert corner.f0(1) == pytest.approx(ideal / 31 / (1 + 0.01 / 31), rel=2e-3)


def test_edge_sample_leads_below_resonance_and_lags_above(tmp_path):
    corner = model.load(write(tmp_path, record()))
    f16 = corner.f0(16)
    assert corner.edge_sample(16, 5, 0.8 * f16, 0.03) > 0
    assert corner.edge_sample(16, 5, 1.25 * f16, 0.03) < 0
    assert abs(corner.edge_sample(16, 5, f16, 0.03)) < 1e-3 * 0.03
    assert corner.code_nearest(f16 * 20 / 16) == 20


def test_slicer_trim_sign():
    slicer = model.load_slicer({"sigma_v": 2e-3, "residual_sigma_v": 4e-4, "trim_step_v": 7e-4})
    assert slicer.trim_v(0b00011) == pytest.approx(3 * 7e-4)
    assert slicer.trim_v(0b10011) == pytest.approx(-3 * 7e-4)


def test_gyrator_of_wrong_sign_has_no_resonance(tmp_path):
    corner = model.load(write(tmp_path, record(gyrator_sign=-1)))
    with pytest.raises(ValueError):
        corner.f0(16)


def test_missing_entry_fails(tmp_path):
    data = record()
    del data["gm3"]["code31"]["y21"]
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
        for code in ("code0", "code31"):
            data["gm1"][f"q{q}"][code]["y11"] = [0.0, c_in]
    corner = model.load(write(tmp_path, data))
    f = corner.f0(16)
    lag = cmath.phase(corner.tone_response(16, 5, f) / corner.response(16, 5, f))
    assert lag == pytest.approx(-math.atan(2 * math.pi * f * 2 * model.SOURCE_OHM * c_in), rel=1e-3)
