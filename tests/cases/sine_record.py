"""Writes sine_record.dat, a sine bench record made by the model: python3 tests/cases/sine_record.py

The model runs with the bench's reset, CKS phase and sine, with a first-integrator gain and input
delay of its own, and its frames are drawn as the deck's wrdata table would hold them, each PH1
fall LAG_NS behind the CKL edge. Three reset frames come first.
"""

import math
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from kouvel import model, records, sine_post  # noqa: E402

GAIN = 0.985
INPUT_DELAY_NS = 5.0
LAG_NS = 1.3
RESET_FRAMES = 3
HIGH = 1.2

COLUMNS = ["time", "ph1", "trk", "valid", "irst", "edge", "vin", "x1", "x2"] + \
    [f"code{bit}" for bit in range(records.CODE_BITS)]


def source_fs(time_ns):
    """The bench's sine at the circuit's time, in FS."""
    if time_ns < sine_post.SINE_START_NS:
        return 0.0
    phase = 2 * math.pi * sine_post.SINE_HZ * (time_ns - sine_post.SINE_START_NS) * 1e-9
    return sine_post.AMPLITUDE_FS * math.sin(phase)


def model_frames(folder):
    params = Path(folder) / "record.params"
    params.write_text(f"# deliberate values for the test record\ninteg1_gain {GAIN}\n"
                      f"input_delay {INPUT_DELAY_NS}\n")
    cycles = round(sine_post.SINE_HZ * sine_post.CODES * sine_post.FRAME_NS * 1e-9)
    codes, x1, inputs, times = model.run_model(
        params, False, folder, samples=sine_post.CODES, cycles=cycles,
        amplitude=sine_post.AMPLITUDE_FS, reset_ns=sine_post.RESET_NS,
        cks_cycle=sine_post.CKS_CYCLE, sine_start_ns=sine_post.SINE_START_NS - LAG_NS)
    frames = [(round(times[0], 3) - (RESET_FRAMES - index) * sine_post.FRAME_NS + LAG_NS, 8, 0.0, False)
              for index in range(RESET_FRAMES)]
    for code, value, sampled, time in zip(codes, x1, inputs, times):
        assert abs(sampled - source_fs(time + LAG_NS)) < 1e-7
        frames.append((round(time, 3) + LAG_NS, int(code), float(value), True))
    return frames


def row(time_ns, ph1, trk, valid, code, x1_fs):
    logic = [HIGH if level else 0 for level in (ph1, trk, valid, not valid, False)]
    bits = [HIGH if code >> bit & 1 else 0 for bit in range(records.CODE_BITS)]
    analog = [source_fs(time_ns) * records.FULL_SCALE_V, x1_fs * records.FULL_SCALE_V, 0.0]
    return " ".join([f"{time_ns * 1e-9:.10e}"] + [f"{value:g}" for value in logic]
                    + [f"{value:.7e}" for value in analog] + [f"{value:g}" for value in bits])


def main():
    with tempfile.TemporaryDirectory() as folder:
        frames = model_frames(folder)
    lines = [" ".join(COLUMNS)]
    previous_code, previous_valid = 8, False
    for time, code, x1, valid in frames:
        lines.append(row(time - 70, True, True, previous_valid, previous_code, x1))
        lines.append(row(time - 66, True, False, previous_valid, previous_code, x1))
        lines.append(row(time - 0.1, True, False, previous_valid, previous_code, x1))
        lines.append(row(time + 0.1, False, False, valid, code, x1))
        previous_code, previous_valid = code, valid
    lines.append(row(frames[-1][0] + 20, False, False, True, previous_code, frames[-1][2]))
    (HERE / "sine_record.dat").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
