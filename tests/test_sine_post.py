import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "sine_record.dat"

sys.path.insert(0, str(ROOT))
from kouvel import records, sine_post  # noqa: E402

# tests/cases/sine_record.py wrote the record from the model with a gain of 0.985 and an input
# delay of 5 ns, so the model beside it must give back its own x1 frame by frame.


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def run_post(tmp_path, monkeypatch, capsys, text=None):
    (tmp_path / "sine.dat").write_text(text if text is not None else RECORD.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = sine_post.main()
    output = capsys.readouterr()
    return code, figures(output.out), output.err


def agreement(tmp_path, path=RECORD):
    all_frames = records.read_frames(path)
    frames = records.after_reset(all_frames, sine_post.CODES)
    return sine_post.model_agreement(all_frames, frames, tmp_path / "model")


def test_model_against_its_own_record(tmp_path, monkeypatch, capsys):
    code, found, errors = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert found["x1_fit_gain"] == pytest.approx(0.985, abs=1e-4)
    assert found["x1_fit_input_delay_ns"] == pytest.approx(5.0, abs=0.05)
    assert found["model_x1_peak_steps"] == pytest.approx(found["x1_peak_steps"], abs=1e-3)
    assert found["x1_peak_err_pct"] < 0.05
    assert (tmp_path / "model" / "sine.params").exists()


def test_same_frames_are_compared(tmp_path):
    # The fitted delay is 1 ps off, which flips one code where y lies on a threshold: x1 then
    # differs by about a step for two frames and agrees again. A frame's shift would differ
    # nearly everywhere.
    result = agreement(tmp_path)
    assert len(result.model_x1) == len(result.transistor_x1) == sine_post.CODES - 32
    differing = [index for index, (model_x1, transistor_x1)
                 in enumerate(zip(result.model_x1, result.transistor_x1))
                 if abs(model_x1 - transistor_x1) > 1e-3]
    assert len(differing) <= 2


def test_offset_record_known_answer(tmp_path):
    # a constant on the record's x1 leaves its steps, so the fit and the model, unchanged
    offset = 0.25 * records.STEP_V
    lines = RECORD.read_text().splitlines()
    column = lines[0].split().index("x1")
    shifted = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = repr(float(fields[column]) + offset)
        shifted.append(" ".join(fields))
    path = tmp_path / "shifted.dat"
    path.write_text("\n".join(shifted) + "\n")

    own = agreement(tmp_path / "own")
    result = agreement(tmp_path / "shifted", path)
    expected_peak = max(abs(value + 0.25) for value in own.transistor_x1)
    assert result.transistor_peak == pytest.approx(expected_peak, abs=1e-6)
    assert result.model_peak == pytest.approx(own.model_peak, abs=1e-6)
    assert result.error_pct == pytest.approx(
        100 * abs(own.model_peak - expected_peak) / expected_peak, abs=1e-6)


def test_error_is_relative_to_the_transistors():
    assert sine_post.peak_error_pct(1.2, 1.0) == pytest.approx(20.0)
    assert sine_post.peak_error_pct(0.8, 1.0) == pytest.approx(20.0)
    assert sine_post.peak_error_pct(1.0, 1.25) == pytest.approx(20.0)


def test_record_a_frame_late_fails(tmp_path, monkeypatch, capsys):
    # the model's reset timing no longer meets the record's, so there is no figure
    lines = RECORD.read_text().splitlines()
    late = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[0] = f"{float(fields[0]) + 200e-9:.10e}"
        late.append(" ".join(fields))
    code, found, errors = run_post(tmp_path, monkeypatch, capsys, "\n".join(late) + "\n")
    assert code == 1
    assert "x1_peak_err_pct" not in found
    assert "first frame after reset release" in errors


def test_model_that_cannot_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code, found, errors = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "x1_peak_err_pct" not in found


def test_truncated_record_fails(tmp_path, monkeypatch, capsys):
    lines = RECORD.read_text().splitlines()
    code, found, errors = run_post(tmp_path, monkeypatch, capsys, "\n".join(lines[:-40]) + "\n")
    assert code == 1
    assert not found


def test_stimulus_matches_the_deck():
    deck = (ROOT / "benches" / "sine.sp").read_text()
    params = dict(re.findall(r"^\.param (\w+)=(\S+)$", deck, re.M))
    assert float(params["t_rstn"].rstrip("u")) * 1e3 + 0.1 == pytest.approx(sine_post.RESET_NS)
    assert float(params["t_sine"].rstrip("u")) * 1e3 == pytest.approx(sine_post.SINE_START_NS)
    assert float(params["fin"]) == sine_post.SINE_HZ
    assert params["amplitude"] == "{0.4*10**(-3/20)}"
    assert 2 * 0.4 * 10 ** (-3 / 20) / records.FULL_SCALE_V == pytest.approx(sine_post.AMPLITUDE_FS)
    assert "{t_rstn+0.2n}" in (ROOT / "benches" / "modulator.inc").read_text()
