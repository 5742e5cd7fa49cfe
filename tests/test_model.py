import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kouvel import integrator_fit, model, records  # noqa: E402


def model_frames(tmp_path, lines, samples=2048, cycles=3):
    params = tmp_path / "test.params"
    params.write_text("# deliberate values for the test\n" + "\n".join(lines) + "\n")
    codes, x1, inputs, times = model.run_model(params, False, tmp_path / "run", samples=samples,
                                                 cycles=cycles)
    return [records.Frame(time=time * 1e-9, code=int(code), valid=True, irst=False, edge=False,
                          vin=vin * records.FULL_SCALE_V, x1=value * records.FULL_SCALE_V, x2=0.0)
            for code, value, vin, time in zip(codes, x1, inputs, times)]


def test_model_fit_known_answer(tmp_path):
    # the fit of the transistor records must find the model's own gain and input delay
    frames = model_frames(tmp_path, ["integ1_gain 0.9907", "input_delay 5.6"])
    gain, delay, code_term, constant, residual = integrator_fit.fit_steps_with_delay(frames[32:])
    assert gain == pytest.approx(0.9907, abs=2e-4)
    assert delay == pytest.approx(5.6e-9, abs=0.3e-9)
    assert abs(code_term) < 1e-3 and residual < 1e-3


def reference_codes(inputs):
    """The loop's equations with the comparator's rule, y above T(j) for j = 1 to 17."""
    codes, x1, x2, previous = [], 0.0, 0.0, 0.0
    for value in inputs:
        y = previous + 2 * x1 + x2
        code = sum(1 for j in range(1, 18) if y > (2 * j - 18) / 17)
        x2, x1 = x2 + x1, x1 + value - (2 * code - 17) / 17
        previous = value
        codes.append(code)
    return codes


def test_ideal_model_known_answer(tmp_path):
    # with nominal parameters the tracking search, DWA and phases must give the loop's own codes
    frames = model_frames(tmp_path, [], samples=1024, cycles=1)
    inputs = [frame.vin / records.FULL_SCALE_V for frame in frames]
    assert [frame.code for frame in frames] == reference_codes(inputs)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(RuntimeError, match="unknown parameter"):
        model_frames(tmp_path, ["integ1_gian 1.0"], samples=64, cycles=1)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot open"):
        model.run_model(tmp_path / "absent.params", False, tmp_path / "run", samples=64)
