"""Fit of the first integrator's recorded steps: python3 -m kouvel.integrator_fit RECORD

A record read at the right instant gives x1(n+1) - x1(n) = a (u - v(n)) with a near 1. A reading
that takes in part of the next phase 2 adds a term in the next code change, so the fit also has a
coefficient b on c(n+1) - c(n), which must come out near zero.
"""

import sys

import numpy

from kouvel.dc_post import AVERAGED, SETTLE
from kouvel.records import STEP_V, RecordError, after_reset, read_frames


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


def main(record):
    try:
        frames = after_reset(read_frames(record), SETTLE + AVERAGED)[SETTLE:]
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    gain, code_term, constant, residual = fit_steps(frames)
    print(f"x1_fit_gain = {gain:.4f}")
    print(f"x1_fit_code_term = {code_term:.4f}")
    print(f"x1_fit_constant_steps = {constant:.4f}")
    print(f"x1_fit_residual_steps = {residual:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
