import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kouvel import model, model_bench, records  # noqa: E402

UNEQUAL_WEIGHTS = [1 + 0.002 * ((7 * unit) % 17 - 8) for unit in range(17)]


def synthetic_frames(plan, weights, gain, delay_ns, leak, toggle, constant, gain2, leak2):
    """Frames that follow the model's own equations with known coefficients."""
    ordered = sorted(plan.bits)
    before = {frame: plan.bits[earlier] for earlier, frame in zip(ordered, ordered[1:])}
    omega = 2 * math.pi * plan.frequency
    start = plan.timing.rise(plan.timing.first_level)
    frames = {}
    for segment in plan.segments:
        x1 = x2 = 0.0
        for index in segment:
            instant = plan.timing.fall(index)
            vin = plan.input_at(instant)
            slope = model_bench.AMPLITUDE_FS * omega * math.cos(omega * (instant - start)) * 1e-9
            frames[index] = model_bench.Frame(x1=x1, x2=x2, vin=vin, slope=slope)
            bits = plan.bits[index]
            toggles = sum(a != b for a, b in zip(bits, before.get(index, [0] * 17)))
            sampled = vin - delay_ns * slope
            step = model_bench.feedback_steps(bits, weights, sampled)
            x1, x2 = ((1 - leak) * x1 + gain * step + toggle * toggles + constant,
                      (1 - leak2) * x2 + gain2 * x1)
    return frames


@pytest.mark.parametrize("slow", [False, True])
def test_fits_known_answer(slow):
    # every coefficient of both fits must come back, sign and scale included
    plan = model_bench.integrator_plan(slow)
    frames = synthetic_frames(plan, UNEQUAL_WEIGHTS, gain=0.9907, delay_ns=5.6, leak=0.0021,
                              toggle=3e-5, constant=0.004, gain2=0.985, leak2=0.006)
    first = model_bench.fit_first(frames, plan, UNEQUAL_WEIGHTS)
    second = model_bench.fit_second(frames, plan)
    assert first.gain == pytest.approx(0.9907, abs=1e-9)
    assert first.delay_ns == pytest.approx(5.6, abs=1e-6)
    assert first.leak == pytest.approx(0.0021, abs=1e-9)
    assert first.toggle == pytest.approx(3e-5, abs=1e-10)
    assert first.constant == pytest.approx(0.004, abs=1e-9)
    assert first.residual < 1e-9
    assert second.gain == pytest.approx(0.985, abs=1e-9)
    assert second.leak == pytest.approx(0.006, abs=1e-9)


def test_plan_keeps_x1_in_range():
    # the ideal loop's codes must keep the open-loop integrators well inside their swing, and
    # DWA must give both few and many toggling units
    for slow in (False, True):
        plan = model_bench.integrator_plan(slow)
        frames = synthetic_frames(plan, [1.0] * 17, 1.0, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0)
        assert max(abs(frame.x1) for frame in frames.values()) < 2
        assert max(abs(frame.x2) for frame in frames.values()) < 3
        toggles = [sum(a != b for a, b in zip(one, other))
                   for one, other in zip(list(plan.bits.values()), list(plan.bits.values())[1:])]
        assert max(toggles) >= 8 and min(toggles) <= 4


def test_dwa_rotation():
    # the pointer moves on by each code and wraps at 17, as the logic's does
    patterns = model_bench.dwa_bits([3, 5, 12])
    assert [index for index, bit in enumerate(patterns[0]) if bit] == [0, 1, 2]
    assert [index for index, bit in enumerate(patterns[1]) if bit] == [3, 4, 5, 6, 7]
    assert [index for index, bit in enumerate(patterns[2]) if bit] == [0, 1, 2] + list(range(8, 17))


def test_ideal_codes_follow_the_loop():
    # y on a threshold reads as the code below it; 0.9 FS lies between T(16) and T(17)
    assert model_bench.ideal_codes([0.0] * 4) == [8, 9, 9, 8]
    assert model_bench.ideal_codes([0.9] * 3, previous=0.9)[0] == 16


def capacitor_log(values, leave_out=None):
    lines = []
    for side in ("xup", "xun"):
        for unit in range(17):
            if f"{side}{unit}" != leave_out:
                lines.append(f"@c.xint1.{side}{unit}.xcu.c1[capacitance] = {values(side, unit):.10e}")
    lines += ["@c.xint1.xcip.c1[capacitance] = 2.2000000000e-12",
              "@c.xint1.xcin.c1[capacitance] = 2.0000000000e-12"]
    return "\n".join(lines)


def test_unit_weights_known_answer():
    # each weight is the mean of its two sides' ratios to their own Ci1, normalised to mean 1
    text = capacitor_log(lambda side, unit: 1.3e-13 * (1.01 if (side, unit) == ("xun", 4) else 1.0))
    weights, positive, negative = model_bench.read_capacitors(text)
    assert (positive, negative) == (2.2e-12, 2.0e-12)
    assert sum(weights) == pytest.approx(17)
    base = (1 / 2.2 + 1 / 2.0) / 2
    assert weights[4] / weights[0] == pytest.approx((1 / 2.2 + 1.01 / 2.0) / 2 / base)


def test_missing_unit_fails():
    with pytest.raises(model_bench.BenchError, match="xun16"):
        model_bench.read_capacitors(capacitor_log(lambda side, unit: 1.3e-13, leave_out="xun16"))


def test_offsets_known_answer():
    # measured thresholds pass through, the others lie on the line between their neighbours
    text = ("t10_lsb = 4.0e-02\nt12_lsb = -2.0e-02\nt11_lsb = 1.0e-02\nt1_lsb = -5.0e-02\n"
            "t17_lsb = 7.0e-02\nabs_lsb = 0.07\n")
    offsets = model_bench.read_offsets(text)
    assert len(offsets) == 17
    assert offsets[0] == pytest.approx(-0.05) and offsets[16] == pytest.approx(0.07)
    assert offsets[9:12] == pytest.approx([0.04, 0.01, -0.02])
    assert offsets[4] == pytest.approx(-0.05 + 0.09 * 4 / 9)
    assert offsets[14] == pytest.approx(-0.02 + 0.09 * 3 / 5)


def test_open_offset_search_fails():
    text = "t10_lsb = 4.0e-02\nt12_lsb = -2.0e-02\nt11_lsb = 1.0e-02\nt1_lsb = -5.0e-02\nt17_lsb = 7.0e-02\n"
    with pytest.raises(model_bench.BenchError, match="closed no figure"):
        model_bench.read_offsets(text)
    with pytest.raises(model_bench.BenchError, match="t11_lsb"):
        model_bench.read_offsets(text.replace("t11_lsb", "t11_xx") + "abs_lsb = 0.07\n")


def test_memory_sign():
    # a flip 0.2% of a step early after the threshold rises is a memory of +0.002
    memory, followed = model_bench.read_memory("memory_pct = -0.2\nmemory_decision_ok = 1\n")
    assert memory == pytest.approx(0.002) and followed == 1
    with pytest.raises(model_bench.BenchError):
        model_bench.read_memory("memory_decision_ok = 1\n")


def test_compose(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("Title line\n.include $ROOT/spice/quantizer.sp\n"
                    ".include $ROOT/build/cells/bias.spice\n.param slow=0\n.param tstep=1n\n.end\n")
    setting = model_bench.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 3)
    lines = model_bench.compose(body, setting, {"slow": 1, "extra": 2}).split("\n")
    assert lines[0] == "Title line"
    assert lines[1:3] == [f'.include "{tmp_path}/header.spice"', f'.include "{tmp_path}/cells.spice"']
    assert f".include {ROOT}/spice/quantizer.sp" in lines
    assert not any("build/cells" in line for line in lines)
    assert ".param slow=1" in lines and ".param slow=0" not in lines and ".param extra=2" in lines
    assert lines.count(".end") == 1


def record_lines(plan):
    """A record of the integrator deck: PH1 and TRK edges, x1 of 1 mV times the frame index."""
    timing, edge = plan.timing, 0.3e-9
    lines = ["time ph1 trk vin x1 x2"]
    for index in range(max(plan.codes) + 2):
        rise, fall = timing.rise(index), timing.fall(index)
        for instant, ph1, trk in [(rise, 0, 0), (rise + edge, 1, 1), (rise + timing.step, 1, 1),
                                  (rise + timing.step + edge, 1, 0), (fall, 1, 0), (fall + edge, 0, 0)]:
            lines.append(f"{instant:.9e} {1.08 * ph1} {1.08 * trk} 0.1 {0.001 * index:.6e} 0")
    return lines


def test_record_known_answer(tmp_path):
    plan = model_bench.integrator_plan(False)
    path = tmp_path / "integrators.dat"
    path.write_text("\n".join(record_lines(plan)) + "\n")
    frames = model_bench.read_integrator_frames(path, plan)
    first = plan.segments[0][0]
    assert frames[first].x1 == pytest.approx(0.001 * first / records.STEP_V, rel=1e-3)
    assert frames[first].vin == pytest.approx(0.1 / records.FULL_SCALE_V)


def test_truncated_record_fails(tmp_path):
    plan = model_bench.integrator_plan(False)
    path = tmp_path / "integrators.dat"
    path.write_text("\n".join(record_lines(plan)[:-40]) + "\n")
    with pytest.raises((model_bench.BenchError, records.RecordError)):
        model_bench.read_integrator_frames(path, plan)


def test_garbled_record_fails(tmp_path):
    plan = model_bench.integrator_plan(False)
    lines = record_lines(plan)
    lines[30] = lines[30].replace("0.1", "x")
    path = tmp_path / "integrators.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError):
        model_bench.read_integrator_frames(path, plan)


def test_overload_is_measured_not_stopped(tmp_path):
    # a first-integrator gain of 1.19 overloads the loop: VALID drops and the SNDR falls
    params = tmp_path / "overload.params"
    params.write_text("# deliberate values for the test\ninteg1_gain 1.19\n")
    record = model.run_record(params, False, tmp_path / "run", samples=4096, cycles=5,
                              stop_on_invalid=False)
    assert not record.valid.all()
    with pytest.raises(RuntimeError, match="VALID low"):
        model.run_record(params, False, tmp_path / "strict", samples=4096, cycles=5)
