"""Figures of the whole-circuit speed toggle: the hold after each speed change and the codes after it."""

import os
import sys
from dataclasses import dataclass

from kouvel.records import (FULL_SCALE_V, RecordError, falling_edges, level_fs, read_frames,
                            read_table)

HOLD_FRAMES = 16
SETTLE = 4
# The first integrator swings about 2 steps peak to peak at +0.5 FS, and a mean of N codes can be
# off by that swing over N, so 32 codes are needed to resolve 1% of FS.
AVERAGED = 32
LIMIT_PCT = 1.0

CKL_PERIOD_S = 1 / 30e6
FRAME_S = {False: 6 * CKL_PERIOD_S, True: 24 * CKL_PERIOD_S}

# Edges of the logic's outputs are registered on the same CKL edge, so times within this much
# of each other are one event.
SAME_EDGE_S = 2e-9

COLUMNS = ["time", "ph1", "trk", "irst", "slowq", "sync_err"]


@dataclass
class Change:
    slow: bool
    hold_frames: int
    cut_frames: int
    valid_in_hold: int
    mean_err_pct: float


def rising_edges(time, values, threshold):
    return falling_edges(time, [-value for value in values], -threshold)


def mean_error_pct(frames):
    levels = [level_fs(frame.code) for frame in frames]
    inputs = [frame.vin / FULL_SCALE_V for frame in frames]
    return 100 * abs(sum(levels) / len(levels) - sum(inputs) / len(inputs))


def measure(columns, frames, settle=SETTLE, averaged=AVERAGED):
    """The valid codes before the first change, each change, and whether SYNC_ERR was seen."""
    time = columns["time"]
    threshold = max(columns["ph1"]) / 2

    def edges(name):
        return (rising_edges(time, columns[name], threshold),
                falling_edges(time, columns[name], threshold))

    slowq_up, slowq_down = edges("slowq")
    irst_up, irst_down = edges("irst")
    trk_up, _ = edges("trk")
    moves = sorted([(instant, True) for instant in slowq_up]
                   + [(instant, False) for instant in slowq_down])
    if len(moves) != 2 or moves[0][1] == moves[1][1]:
        raise RecordError(f"expected SLOWQ to move once each way, it moved {len(moves)} times")

    released = [frame for frame in frames if not frame.irst]
    if not released:
        raise RecordError("the integrator reset is never released")
    valid_before = sum(frame.valid and frame.time < moves[0][0] for frame in released)

    changes = []
    for number, (moved, slow) in enumerate(moves):
        following = moves[number + 1][0] if number + 1 < len(moves) else time[-1]
        start = [instant for instant in irst_up if abs(instant - moved) < SAME_EDGE_S]
        end = [instant for instant in irst_down if instant > moved]
        if not start:
            raise RecordError(f"IRST does not rise as SLOWQ moves at {moved:.4g} s")
        if not end or end[0] > following:
            raise RecordError(f"record truncated: IRST still high after SLOWQ moves at {moved:.4g} s")
        start, end = start[0], end[0]

        starts = [instant for instant in trk_up if start - SAME_EDGE_S < instant < end + SAME_EDGE_S]
        lengths = [later - earlier for earlier, later in zip(starts, starts[1:])]
        whole = sum(abs(length - FRAME_S[slow]) < 0.1 * FRAME_S[slow] for length in lengths)
        in_hold = [frame for frame in frames if start < frame.time < end]

        after = [frame for frame in frames if end < frame.time < following]
        if len(after) < settle + averaged:
            raise RecordError(f"record truncated: {len(after)} codes after the hold at"
                              f" {end:.4g} s, expected {settle + averaged}")
        taken = after[:settle + averaged]
        if not all(frame.valid and not frame.irst for frame in taken):
            raise RecordError(f"codes after the hold at {end:.4g} s are not all valid")

        changes.append(Change(slow=slow, hold_frames=whole, cut_frames=len(lengths) - whole,
                              valid_in_hold=sum(frame.valid for frame in in_hold),
                              mean_err_pct=mean_error_pct(taken[settle:])))

    first_frame = frames[0].time if frames else time[-1]
    sync_seen = any(value > threshold
                    for instant, value in zip(time, columns["sync_err"]) if instant > first_frame)
    return valid_before, changes, sync_seen


def misses(valid_before, changes, sync_seen, hold=HOLD_FRAMES):
    found = []
    if valid_before < 1:
        found.append("no valid code before the first speed change")
    for change in changes:
        mode = "slow" if change.slow else "fast"
        if change.hold_frames != hold or change.cut_frames > 1:
            found.append(f"{mode}: IRST for {change.hold_frames} whole frames and"
                         f" {change.cut_frames} cut, expected {hold} and at most one cut")
        if change.valid_in_hold:
            found.append(f"{mode}: VALID high on {change.valid_in_hold} codes of the hold")
        if change.mean_err_pct > LIMIT_PCT:
            found.append(f"{mode}: mean error {change.mean_err_pct:.3f}% of FS")
    if sync_seen:
        found.append("SYNC_ERR high during the record")
    return found


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "speed_toggle.dat")
    try:
        columns = read_table(path, COLUMNS)
        valid_before, changes, sync_seen = measure(columns, read_frames(path))
    except RecordError as error:
        print(f"speed_toggle record: {error}", file=sys.stderr)
        return 1

    print(f"valid_before = {valid_before}")
    for change in changes:
        mode = "slow" if change.slow else "fast"
        print(f"{mode}_hold_frames = {change.hold_frames}")
        print(f"{mode}_cut_frames = {change.cut_frames}")
        print(f"{mode}_valid_in_hold = {change.valid_in_hold}")
        print(f"{mode}_mean_err_pct = {change.mean_err_pct:.4f}")
    print(f"sync_err = {int(sync_seen)}")

    found = misses(valid_before, changes, sync_seen)
    for text in found:
        print(f"speed_toggle: {text}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
