"""Fit of the first integrator's recorded steps: python3 -m kouvel.integrator_fit RECORD [--delay]

A record read at the right instant gives x1(n+1) - x1(n) = a (u - v(n)) with a near 1. A reading
that takes in part of the next phase 2 adds a term in the next code change, so the fit also has a
coefficient b on c(n+1) - c(n), which must come out near zero.

With --delay the fit also has a term in the input's slope, as the sine record needs: the units
take the input a little before PH1's fall, behind the 1 kohm source, so a step carries
-a tau du/dt as well. Without that term a moving input shows up in the other coefficients. The
first FIRST_FITTED codes after reset release are left out, while the loop starts.
"""

import sys

import numpy

from kouvel.dc_post import AVERAGED, SETTLE
from kouvel.records import STEP_V, RecordError, after_reset, read_frames

FIRST_FITTED = 32


def fit_steps(frames):
    """Coefficients a and b, the constant, and the rms residual, all in quantizer steps."""
    if len(frames) < 8:
        raise ValueError("too few frames to fit")
    rows, steps = [], []
    for frame, following in zip(frames, frames[1:]):
        level_steps = frame.code - 8.5
        rows.append([frame.vin / STEP_V - level_steps, following.code - frame.code, 1.0])
        steps.append((following.x1 - frame.x1) / STEP_V)
    matrix, target = numpy.array(rows), numpy.array(steps)
    coefficients, *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ coefficients
    return coefficients[0], coefficients[1], coefficients[2], float(numpy.sqrt(numpy.mean(residual ** 2)))


def fit_steps_with_delay(frames):
    """a, the input delay tau in seconds, b, the constant and the rms residual in steps.

    The slope is the central difference of the sampled input, so the first and last frames
    only serve as neighbours.
    """
    if len(frames) < 16:
        raise ValueError("too few frames to fit")
    rows, steps = [], []
    for before, frame, following in zip(frames, frames[1:], frames[2:]):
        period = (following.time - before.time) / 2
        slope = (following.vin - before.vin) / (following.time - before.time) / STEP_V
        rows.append([frame.vin / STEP_V - (frame.code - 8.5), slope * period,
                     following.code - frame.code, 1.0])
        steps.append((following.x1 - frame.x1) / STEP_V)
    matrix, target = numpy.array(rows), numpy.array(steps)
    coefficients, *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ coefficients
    gain, slope_term, code_term, constant = coefficients
    period = (frames[-1].time - frames[0].time) / (len(frames) - 1)
    return gain, -slope_term / gain * period, code_term, constant, float(numpy.sqrt(numpy.mean(residual ** 2)))


def delay_fit_frames(frames):
    """The frames that the fit with the input delay takes: valid ones from FIRST_FITTED after release."""
    released = after_reset(frames, FIRST_FITTED + 16)
    first = frames.index(released[0])
    return [frame for frame in frames[first + FIRST_FITTED:] if frame.valid]


def main(argv):
    delay = "--delay" in argv[1:]
    paths = [argument for argument in argv[1:] if argument != "--delay"]
    if len(paths) != 1:
        print("usage: python3 -m kouvel.integrator_fit RECORD [--delay]", file=sys.stderr)
        return 2
    try:
        frames = read_frames(paths[0])
        if delay:
            frames = delay_fit_frames(frames)
        else:
            frames = after_reset(frames, SETTLE + AVERAGED)[SETTLE:]
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    if delay:
        gain, tau, code_term, constant, residual = fit_steps_with_delay(frames)
        print(f"x1_fit_gain = {gain:.5f}")
        print(f"x1_fit_input_delay_ns = {tau * 1e9:.3f}")
    else:
        gain, code_term, constant, residual = fit_steps(frames)
        print(f"x1_fit_gain = {gain:.4f}")
    print(f"x1_fit_code_term = {code_term:.4f}")
    print(f"x1_fit_constant_steps = {constant:.4f}")
    print(f"x1_fit_residual_steps = {residual:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
