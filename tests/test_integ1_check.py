import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kouvel import integ1_check, model_bench  # noqa: E402
from test_model_bench import UNEQUAL_WEIGHTS, synthetic_frames  # noqa: E402


def short_plan():
    return model_bench.integrator_plan(False, segments=2, swing_frames=0,
                                       levels_start=integ1_check.LEVELS_START_S)


@pytest.mark.parametrize("gain", [1.0021, 1.189])
def test_gain_known_answer(gain):
    # the short check's fit must return the gain of frames that follow the model's equations,
    # with the input's delay and a constant, whatever the gain
    plan = short_plan()
    frames = synthetic_frames(plan, UNEQUAL_WEIGHTS, gain=gain, delay_ns=3.6, leak=0.0,
                              toggle=0.0, constant=0.003, gain2=1.0, leak2=0.0)
    found, residual = integ1_check.fit_gain(frames, plan, UNEQUAL_WEIGHTS)
    assert found == pytest.approx(gain, abs=1e-9)
    assert residual < 1e-9


def test_short_plan_is_short():
    # two segments of eight frames from 1.2 us, and no swing frames: the run stays near a minute
    plan = short_plan()
    assert [len(segment) for segment in plan.segments] == [8, 8]
    assert plan.swing == []
    assert plan.timing.rise(max(plan.codes) + 1) < 4.5e-6


def test_header_names_the_typical_corner(tmp_path):
    text = integ1_check.header_text(tmp_path)
    assert "cornerMOSlv.lib mos_tt" in text
    assert ".param vddd=1.2" in text


def test_missing_models_fail(tmp_path):
    with pytest.raises(model_bench.BenchError):
        integ1_check.start_up_text(tmp_path)
