"""Bench records: the table that a deck writes with wrdata, and the codes read from it."""

import math
import os
from dataclasses import dataclass

FULL_SCALE_V = 0.8
LEVELS = 18
STEP_V = 2 * FULL_SCALE_V / (LEVELS - 1)
CODE_BITS = 5

# Digital outputs are read this long after PH1 falls, when CODE and VALID are settled.
READ_DELAY_S = 10e-9

# The integrator outputs are read where the quantizer samples them, at TRK's fall. Reading them
# at PH1's fall on a resampled grid took in part of phase 2 (design review, L1).


class RecordError(ValueError):
    """A record that is missing, truncated or garbled."""


@dataclass
class Frame:
    time: float
    code: int
    valid: bool
    irst: bool
    edge: bool
    vin: float
    x1: float
    x2: float


def level_fs(code):
    """Quantizer level of a code, in units of FS."""
    if not 0 <= code < LEVELS:
        raise RecordError(f"code {code} is outside 0..{LEVELS - 1}")
    return (2 * code - (LEVELS - 1)) / (LEVELS - 1)


def read_table(path, required):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not lines:
        raise RecordError(f"{path} is empty")

    names = [name.lower() for name in lines[0]]
    missing = [name for name in required if name not in names]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise RecordError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path} line {number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns["time"]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise RecordError(f"{path}: time is not increasing")
    return columns


def value_at(time, values, instant):
    """Linear interpolation of a recorded waveform."""
    if not time[0] <= instant <= time[-1]:
        raise RecordError(f"instant {instant:.4g} s is outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    weight = (instant - time[low]) / span if span > 0 else 0.0
    return values[low] + weight * (values[high] - values[low])


def falling_edges(time, values, threshold):
    edges = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before >= threshold > after:
            fraction = (before - threshold) / (before - after)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def last_before(edges, instant):
    earlier = [edge for edge in edges if edge < instant]
    return earlier[-1] if earlier else None


def read_frames(path):
    """One Frame for every PH1 fall, when CODE, DAC and VALID are registered."""
    bits = [f"code{bit}" for bit in range(CODE_BITS)]
    required = ["time", "ph1", "trk", "valid", "irst", "edge", "vin", "x1", "x2"] + bits
    columns = read_table(path, required)
    time = columns["time"]

    high = max(columns["ph1"])
    if high < 0.5:
        raise RecordError(f"{path}: PH1 never goes high")
    threshold = high / 2
    tracking_ends = falling_edges(time, columns["trk"], threshold)

    frames = []
    for edge in falling_edges(time, columns["ph1"], threshold):
        read = edge + READ_DELAY_S
        if read > time[-1]:
            break
        sampled = last_before(tracking_ends, edge)
        if sampled is None:
            continue

        def logic(name):
            return value_at(time, columns[name], read) > threshold

        code = sum(1 << bit for bit, name in enumerate(bits) if logic(name))
        frames.append(Frame(
            time=edge,
            code=code,
            valid=logic("valid"),
            irst=logic("irst"),
            edge=logic("edge"),
            vin=value_at(time, columns["vin"], edge),
            x1=value_at(time, columns["x1"], sampled),
            x2=value_at(time, columns["x2"], sampled),
        ))
    return frames


def after_reset(frames, count):
    """The first count frames after the integrator reset is released."""
    released = None
    for index, frame in enumerate(frames):
        if frame.irst:
            released = None
        elif released is None:
            released = index
    if released is None:
        raise RecordError("the integrator reset is never released")
    if any(frame.irst for frame in frames[released:]):
        raise RecordError("the integrator reset comes back during the record")
    taken = frames[released:released + count]
    if len(taken) < count:
        raise RecordError(f"record truncated: {len(taken)} codes after reset, expected {count}")
    if not all(frame.valid for frame in taken):
        raise RecordError("VALID is low after the reset is released")
    return taken


def bench_frames(record, count):
    """The first count frames after reset release of a record in the run's folder."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return after_reset(read_frames(os.path.join(folder, record)), count)


def levels_and_inputs(frames):
    """Code levels and sampled inputs of frames, both in units of FS."""
    return [level_fs(frame.code) for frame in frames], [frame.vin / FULL_SCALE_V for frame in frames]


def print_peaks(frames):
    print(f"x1_peak_steps = {max(abs(frame.x1) for frame in frames) / STEP_V:.4f}")
    print(f"x2_peak_steps = {max(abs(frame.x2) for frame in frames) / STEP_V:.4f}")
