"""Figures of the whole-circuit sine bench, read from the record that its deck writes."""

import os
import subprocess
import sys
from dataclasses import dataclass

from kouvel import integrator_fit, model
from kouvel.records import (LEVELS, STEP_V, RecordError, after_reset, levels_and_inputs,
                            print_peaks, read_frames)
from kouvel.tracking import FIRST_JUDGED, tracking_error_pct

CODES = 200
RECORD = "sine.dat"

# Stimulus and reset of benches/sine.sp, for the model's run beside it
RESET_NS = 508.1
SINE_START_NS = 1818.0
SINE_HZ = 25e3
AMPLITUDE_FS = 10 ** (-3 / 20)
FRAME_NS = 200.0
CKL_HALF_NS = 50.0 / 3.0

# The decks' CKS oscillator rises on the last CKL fall of a frame.
CKS_CYCLE = 5

STEP_FS = 2 / (LEVELS - 1)


@dataclass
class Agreement:
    gain: float
    input_delay_ns: float
    transistor_x1: list
    model_x1: list
    transistor_peak: float
    model_peak: float
    error_pct: float


def peak_error_pct(model_peak, transistor_peak):
    return 100 * abs(model_peak - transistor_peak) / transistor_peak


def write_params(path, gain, input_delay_ns):
    with open(path, "w") as handle:
        handle.write(f"# first integrator fitted to {RECORD} of this run, the rest nominal\n")
        handle.write(f"integ1_gain {gain:.6f}\n")
        handle.write(f"input_delay {input_delay_ns:.4f}\n")


def model_agreement(all_frames, frames, folder):
    """The model beside the record: its first integrator fitted, then x1 at the same frames.

    all_frames are every frame of the record and frames the CODES after reset release. The
    model runs with the bench's reset, CKS phase and sine, and its x1 is read where the
    record's is, at TRK's fall (design review L1), which in the model holds from PH1's rise on.
    """
    gain, delay, *_ = integrator_fit.fit_steps_with_delay(integrator_fit.delay_fit_frames(all_frames))
    os.makedirs(folder, exist_ok=True)
    params = os.path.join(folder, "sine.params")
    write_params(params, gain, delay * 1e9)

    cycles = SINE_HZ * CODES * FRAME_NS * 1e-9
    if abs(cycles - round(cycles)) > 1e-9:
        raise RecordError(f"{SINE_HZ:g} Hz makes {cycles:g} cycles in {CODES} frames")

    # The model's PH1 falls on a CKL edge, the circuit's a gate delay later, so the model's
    # sine starts that much earlier to meet the same phase at every sample.
    first_ns = frames[0].time * 1e9
    lag_ns = first_ns % CKL_HALF_NS
    codes, x1, _, times = model.run_model(
        params, False, folder, samples=CODES, cycles=round(cycles), amplitude=AMPLITUDE_FS,
        reset_ns=RESET_NS, cks_cycle=CKS_CYCLE, sine_start_ns=SINE_START_NS - lag_ns)
    if abs(times[0] + lag_ns - first_ns) > 1.0:
        raise RecordError(f"the model's first frame after reset release falls at {times[0]:.1f} ns, "
                          f"the record's at {first_ns:.1f} ns")

    transistor_x1 = [frame.x1 / STEP_V for frame in frames[FIRST_JUDGED:]]
    model_x1 = [value / STEP_FS for value in x1[FIRST_JUDGED:]]
    transistor_peak = max(abs(value) for value in transistor_x1)
    model_peak = max(abs(value) for value in model_x1)
    return Agreement(gain, delay * 1e9, transistor_x1, model_x1, transistor_peak, model_peak,
                     peak_error_pct(model_peak, transistor_peak))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        all_frames = read_frames(os.path.join(folder, RECORD))
        frames = after_reset(all_frames, CODES)
    except RecordError as error:
        print(f"sine record: {error}", file=sys.stderr)
        return 1
    levels, inputs = levels_and_inputs(frames)
    judged = frames[FIRST_JUDGED:]
    print(f"track_err_pct = {tracking_error_pct(levels, inputs):.4f}")
    print_peaks(judged)
    print(f"edge_count = {sum(frame.edge for frame in judged)}")

    try:
        agreement = model_agreement(all_frames, frames, os.path.join(folder, "model"))
    except subprocess.CalledProcessError as error:
        print(f"model build: {error}\n{error.stderr}", file=sys.stderr)
        return 1
    except (RecordError, RuntimeError, ValueError, OSError) as error:
        print(f"model beside the sine record: {error}", file=sys.stderr)
        return 1
    print(f"x1_fit_gain = {agreement.gain:.5f}")
    print(f"x1_fit_input_delay_ns = {agreement.input_delay_ns:.3f}")
    print(f"model_x1_peak_steps = {agreement.model_peak:.4f}")
    print(f"x1_peak_err_pct = {agreement.error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
