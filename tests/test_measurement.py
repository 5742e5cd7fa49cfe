import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from kouvel import dc_post, integrator_fit, records, tracking  # noqa: E402

FREQUENCY = 25e3 / 5e6
AMPLITUDE = 10 ** (-3 / 20)
OMEGA = 2 * math.pi * FREQUENCY


def sampled_sine(count, amplitude=AMPLITUDE):
    return [amplitude * math.sin(OMEGA * index) for index in range(count)]


def expected_sine_error_pct(count, amplitude=AMPLITUDE):
    # A boxcar of a sampled sine is the sine at n - 7.5 times the Dirichlet gain, and the
    # interpolated reference is the sine at n - 7.5 times cos(omega / 2).
    gain = math.sin(8 * OMEGA) / (16 * math.sin(OMEGA / 2))
    worst = max(abs(math.sin(OMEGA * (index - 7.5))) for index in range(32, count))
    return 100 * amplitude * abs(math.cos(OMEGA / 2) - gain) * worst


def ideal_loop_codes(inputs):
    """Codes of the ideal delayed-feedforward loop, in steps, with a full 18-level quantizer."""
    codes, x1, x2, previous = [], 0.0, 0.0, 0.0
    for value in inputs:
        y = previous + 2 * x1 + x2
        code = min(17, max(0, round((y * 17 + 17) / 2)))
        level = (2 * code - 17) / 17
        x2, x1 = x2 + x1, x1 + value - level
        previous = value
        codes.append(code)
    return codes


# known answers

def test_sine_known_answer():
    inputs = sampled_sine(200)
    measured = tracking.tracking_error_pct(inputs, inputs)
    assert measured == pytest.approx(expected_sine_error_pct(200), abs=1e-6)
    assert 0.70 < measured < 0.75


def test_ideal_loop_tracks_within_limit():
    inputs = sampled_sine(200)
    levels = [records.level_fs(code) for code in ideal_loop_codes(inputs)]
    measured = tracking.tracking_error_pct(levels, inputs)
    assert 1.0 < measured < 2.5


def test_dc_known_answer():
    levels = [records.level_fs(code) for code in [14, 15] * 32]
    assert dc_post.mean_error_pct(levels, [0.70] * 64) == pytest.approx(100 * abs(12 / 17 - 0.70))


def test_level_scale_and_sign():
    assert records.level_fs(0) == -1
    assert records.level_fs(17) == 1
    assert records.level_fs(9) == pytest.approx(1 / 17)
    with pytest.raises(records.RecordError):
        records.level_fs(18)


def test_worst_is_kept_in_both_orders():
    inputs = [0.0] * 64
    first = [0.0] * 64
    second = [0.0] * 64
    first[40], first[50] = 0.16, -0.32
    second[40], second[50] = -0.32, 0.16
    assert tracking.tracking_error_pct(first, inputs) == pytest.approx(2.0)
    assert tracking.tracking_error_pct(second, inputs) == pytest.approx(2.0)


def test_too_short_for_judging():
    with pytest.raises(ValueError):
        tracking.tracking_error_pct([0.0] * 32, [0.0] * 32)


def fitted_frames(code_term):
    """Frames of a first-order loop whose x1 steps carry a known share of the next code change."""
    frames, x1 = [], 0.0
    codes = [9, 11, 8, 10, 12, 9, 7, 10, 11, 8, 9, 12, 10, 8, 11, 9, 10, 7, 12, 9]
    for index, code in enumerate(codes):
        frames.append(records.Frame(time=index * 200e-9, code=code, valid=True, irst=False, edge=False,
                                    vin=0.3, x1=x1, x2=0.0))
        following = codes[(index + 1) % len(codes)]
        u_steps = 0.3 / records.STEP_V
        x1 += records.STEP_V * (u_steps - (code - 8.5) + code_term * (following - code))
    return frames


@pytest.mark.parametrize("code_term", [0.0, 0.27, -0.1])
def test_integrator_fit_known_answer(code_term):
    gain, term, constant, residual = integrator_fit.fit_steps(fitted_frames(code_term))
    assert gain == pytest.approx(1.0, abs=1e-9)
    assert term == pytest.approx(code_term, abs=1e-9)
    assert residual < 1e-9


def delayed_frames(gain, delay):
    """Frames of a sine whose x1 steps take the input delay seconds before each frame's edge."""
    frames, x1, period = [], 0.0, 200e-9
    codes = [9, 11, 8, 10, 12, 9, 7, 10, 11, 8, 9, 12, 10, 8, 11, 9, 10, 7, 12, 9] * 3
    inputs = [0.5 * math.sin(2 * math.pi * index / 40) for index in range(len(codes) + 1)]
    for index, code in enumerate(codes):
        frames.append(records.Frame(time=index * period, code=code, valid=True, irst=False, edge=False,
                                    vin=inputs[index], x1=x1, x2=0.0))
        slope = (inputs[index + 1] - inputs[index - 1]) / (2 * period) if index else 0.0
        x1 += gain * (inputs[index] - delay * slope - records.STEP_V * (code - 8.5))
    return frames


@pytest.mark.parametrize("gain, delay", [(1.0024, 3.6e-9), (0.9907, 5.6e-9), (1.0, -2e-9)])
def test_integrator_delay_fit_known_answer(gain, delay):
    fitted_gain, tau, code_term, constant, residual = integrator_fit.fit_steps_with_delay(
        delayed_frames(gain, delay))
    assert fitted_gain == pytest.approx(gain, abs=1e-9)
    assert tau == pytest.approx(delay, abs=1e-15)
    assert abs(code_term) < 1e-9 and residual < 1e-9


def test_integrator_fit_needs_frames():
    with pytest.raises(ValueError):
        integrator_fit.fit_steps(fitted_frames(0.0)[:5])


# records

def write_record(path, frames, vin=0.0, drop_last=0):
    """A synthetic record: one frame of 200 ns a code, TRK high for the first 33 ns and PH1 for
    the first 133 ns. The integrator outputs step at PH1's fall, as they do in phase 2."""
    names = ["time", "ph1", "trk", "valid", "irst", "edge", "vin", "x1", "x2"] + [f"code{bit}" for bit in range(5)]
    points = ((0, 1.2, 1.2), (33e-9, 1.2, 1.2), (34e-9, 1.2, 0.0), (133e-9, 1.2, 0.0), (134e-9, 0.0, 0.0),
              (199e-9, 0.0, 0.0))
    rows = []
    for index, (code, irst) in enumerate(frames):
        start = index * 200e-9
        for offset, ph1, trk in points:
            bits = [1.2 * ((code >> bit) & 1) for bit in range(5)]
            x1, x2 = (0.01, -0.02) if ph1 else (0.05, 0.07)
            rows.append([start + offset, ph1, trk, 0.0 if irst else 1.2, 1.2 if irst else 0.0, 0.0, vin, x1, x2]
                        + bits)
    if drop_last:
        rows = rows[:-drop_last]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_record_round_trip(tmp_path):
    path = tmp_path / "dc.dat"
    write_record(path, [(8, True)] * 6 + [(3, False), (14, False)] * 45, vin=0.2)
    frames = records.after_reset(records.read_frames(path), 80)
    assert [frame.code for frame in frames[:4]] == [3, 14, 3, 14]
    assert frames[0].vin == pytest.approx(0.2)


def test_integrators_read_at_tracking_end(tmp_path):
    path = tmp_path / "dc.dat"
    write_record(path, [(8, True)] * 6 + [(9, False)] * 80)
    frames = records.after_reset(records.read_frames(path), 80)
    assert [frame.x1 for frame in frames] == pytest.approx([0.01] * 80)
    assert [frame.x2 for frame in frames] == pytest.approx([-0.02] * 80)


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "dc.dat"
    write_record(path, [(8, True)] * 6 + [(9, False)] * 79)
    with pytest.raises(records.RecordError, match="truncated"):
        records.after_reset(records.read_frames(path), 80)


def test_cut_line_fails():
    with pytest.raises(records.RecordError, match="fields"):
        records.read_frames(CASES / "record_cut_line.dat")


def test_garbled_value_fails():
    with pytest.raises(records.RecordError):
        records.read_frames(CASES / "record_garbled.dat")


def test_missing_column_fails():
    with pytest.raises(records.RecordError, match="no column"):
        records.read_frames(CASES / "record_no_code.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_frames(tmp_path / "absent.dat")


# planted bugs: each patch must make a known-answer test fail

PLANTED = sorted((CASES / "planted").glob("*.patch"))


@pytest.mark.parametrize("patch", PLANTED, ids=[path.stem for path in PLANTED])
def test_planted_bug_is_caught(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "kouvel", copy / "kouvel")
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    run = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-k", "known_answer or scale_and_sign",
         "tests/test_measurement.py"],
        cwd=copy, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr


def test_planted_bugs_present():
    assert {path.stem for path in PLANTED} >= {"half_sample_shift", "level_factor_two", "level_sign"}
