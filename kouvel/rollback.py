"""d_cosim rollbacks of a whole-circuit run, and whether the logic read a settled CMP there.

d_cosim cannot undo a step. When ngspice rejects a step after the logic has already run to a
later CKL edge, it prints "XSPICE time is behind vtime" with the analog time and the logic's. The
logic reads CMP only on CKL's rising edge, so a message at a falling edge is harmless. At a
rising edge we look at the recorded CMP: if it holds one level from SETTLED_S before the edge to
just after it, the rejected solution, which differs from the recorded one only after the analog
time of the message, gave the logic the same CMP.

    python3 -m kouvel.rollback run.log dc.dat
"""

import re
import sys
from dataclasses import dataclass

from kouvel.records import RecordError, read_table

CKL_PERIOD_S = 1 / 30e6
SETTLED_S = 5e-9
AFTER_S = 0.5e-9
MESSAGE = "XSPICE time is behind vtime"


@dataclass
class Rollback:
    analog_time: float
    logic_time: float
    rising: bool
    cmp_held: object = None


def read_messages(path):
    """The (analog, logic) times of every rollback message of an ngspice log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    messages = []
    for index, line in enumerate(lines):
        if MESSAGE not in line:
            continue
        try:
            analog = re.fullmatch(r"XSPICE\s+(\S+)", lines[index + 1].strip()).group(1)
            logic = re.fullmatch(r"Cosim\s+(\S+)", lines[index + 2].strip()).group(1)
            messages.append((float(analog), float(logic)))
        except (IndexError, AttributeError, ValueError) as error:
            raise RecordError(f"{path} line {index + 1}: rollback message without its times") from error
    return messages


def is_rising_edge(instant):
    """CKL's oscillator rises at half periods and falls at whole ones."""
    phase = (instant / CKL_PERIOD_S) % 1.0
    distance_to_rise = abs(phase - 0.5)
    distance_to_fall = min(phase, 1.0 - phase)
    if min(distance_to_rise, distance_to_fall) > 0.05:
        raise RecordError(f"logic time {instant:.6e} s is not at a CKL edge")
    return distance_to_rise < distance_to_fall


def cmp_held(columns, edge):
    """True when the recorded CMP keeps one level around a rising edge."""
    time, level = columns["time"], columns["cmp"]
    threshold = max(level) / 2
    window = [value > threshold for instant, value in zip(time, level)
              if edge - SETTLED_S <= instant <= edge + AFTER_S]
    if len(window) < 2:
        raise RecordError(f"the record has no CMP points around {edge:.6e} s")
    return all(value == window[0] for value in window)


def rollbacks(log_path, record_path=None):
    columns = read_table(record_path, ["time", "cmp"]) if record_path else None
    found = []
    for analog, logic in read_messages(log_path):
        rollback = Rollback(analog, logic, is_rising_edge(logic))
        if rollback.rising and columns is not None:
            rollback.cmp_held = cmp_held(columns, logic)
        found.append(rollback)
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m kouvel.rollback RUN_LOG [RECORD]", file=sys.stderr)
        return 2
    try:
        found = rollbacks(*argv[1:])
    except RecordError as error:
        print(f"rollback: {error}", file=sys.stderr)
        return 1
    for rollback in found:
        where = "rising" if rollback.rising else "falling"
        if not rollback.rising:
            read = "no input read"
        elif rollback.cmp_held is None:
            read = "CMP not recorded"
        else:
            read = "CMP held" if rollback.cmp_held else "CMP moved"
        print(f"  {rollback.logic_time * 1e6:.4f} us, CKL {where}, back by "
              f"{(rollback.logic_time - rollback.analog_time) * 1e9:.3f} ns, {read}")
    rising = [rollback for rollback in found if rollback.rising]
    moved = sum(1 for rollback in rising if rollback.cmp_held is False)
    unknown = sum(1 for rollback in rising if rollback.cmp_held is None)
    print(f"  {len(found)} rollbacks, {len(found) - len(rising)} at falling edges, {len(rising)} at "
          f"rising edges ({moved} with CMP moving, {unknown} not recorded)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
