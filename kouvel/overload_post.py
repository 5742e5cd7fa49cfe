"""Figures of the whole-circuit overload bench against the loop model's prediction."""

import importlib.util
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from kouvel.records import FULL_SCALE_V, LEVELS, RecordError, level_fs, read_frames

SETTLE = 4
# The first integrator swings about 2 steps peak to peak at +0.5 FS, and a mean of N codes can be
# off by that swing over N, so 32 codes are needed to resolve 1% of FS.
AVERAGED = 32
LIMIT_PCT = 1.0
STEPS_PER_FS = (LEVELS - 1) / 2

MODEL_PATH = Path(__file__).resolve().parents[1] / "tests" / "logic" / "loop_model.py"


@dataclass
class Recovery:
    codes_before: int
    fire_sample: int
    model_fire_sample: int
    edge_codes: int
    valid_sample: int
    model_valid_sample: int
    invalid_after: int
    mean_err_pct: float
    model_mean_err_pct: float


def load_model(path=MODEL_PATH):
    if not path.is_file():
        raise RecordError(f"no loop model at {path}")
    spec = importlib.util.spec_from_file_location("loop_model", path)
    model = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model)
    return model


def mean_error_pct(codes, inputs):
    levels = [level_fs(code) for code in codes]
    return 100 * abs(sum(levels) / len(levels) - sum(inputs) / len(inputs))


def first(indices):
    return next(iter(indices), None)


def measure(frames, model, settle=SETTLE, averaged=AVERAGED):
    """Samples are counted from the first one taken at the new input, as in the loop model."""
    released = first(index for index, frame in enumerate(frames) if not frame.irst)
    if released is None:
        raise RecordError("the integrator reset is never released")
    step = first(index for index in range(released, len(frames)) if frames[index].vin > 0)
    if step is None:
        raise RecordError("the input never steps up")
    if step == released:
        raise RecordError("no code before the step")

    # The model runs from its own reset frames on the recorded input samples.
    start = released - model.RESET_FRAMES
    if start < 0:
        raise RecordError(f"only {released} reset frames, the model has {model.RESET_FRAMES}")
    inputs = [frame.vin / FULL_SCALE_V for frame in frames[start:]]
    codes, shorted, fired, _ = model.run([value * STEPS_PER_FS for value in inputs])
    offset = step - start
    fired = [sample - offset for sample in fired if sample >= offset]
    if not fired:
        raise ValueError("the loop model does not fire on this input")
    model_fire = fired[0]
    model_valid = max(n for n in range(offset, len(shorted)) if shorted[n]) + 1 - offset

    after = frames[step:]
    fire = first(n for n, frame in enumerate(after) if frame.irst)
    valid = None if fire is None else first(n for n in range(fire + 1, len(after))
                                             if after[n].valid)
    through = len(after) if fire is None else fire + 1
    edge_codes = sum(frame.edge for frame in after[:through])

    taken = range(model_valid, model_valid + settle + averaged)
    if taken[-1] >= len(after) or taken[-1] + offset >= len(codes):
        raise RecordError(f"record truncated: {len(after)} codes after the step, expected"
                          f" {taken[-1] + 1}")
    averaged_samples = list(taken)[settle:]

    return Recovery(
        codes_before=step - released,
        fire_sample=-1 if fire is None else fire,
        model_fire_sample=model_fire,
        edge_codes=edge_codes,
        valid_sample=-1 if valid is None else valid,
        model_valid_sample=model_valid,
        invalid_after=sum(not after[n].valid or after[n].irst for n in taken),
        mean_err_pct=mean_error_pct([after[n].code for n in averaged_samples],
                                    [after[n].vin / FULL_SCALE_V for n in averaged_samples]),
        model_mean_err_pct=mean_error_pct([codes[n + offset] for n in averaged_samples],
                                          [inputs[n + offset] for n in averaged_samples]),
    )


def misses(recovery):
    found = []
    if recovery.fire_sample < 0:
        found.append("the overload rule never fires")
    if recovery.valid_sample < 0 or recovery.valid_sample > recovery.model_valid_sample:
        found.append(f"VALID back at sample {recovery.valid_sample}, the model"
                     f" {recovery.model_valid_sample}")
    if recovery.invalid_after:
        found.append(f"{recovery.invalid_after} codes invalid after the model's recovery")
    if recovery.mean_err_pct > LIMIT_PCT:
        found.append(f"mean error {recovery.mean_err_pct:.3f}% of FS after the recovery")
    return found


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "overload.dat")
    try:
        frames = read_frames(path)
        recovery = measure(frames, load_model())
    except RecordError as error:
        print(f"overload record: {error}", file=sys.stderr)
        return 1

    for name, value in vars(recovery).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    found = misses(recovery)
    for text in found:
        print(f"overload: {text}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
