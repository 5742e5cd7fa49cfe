"""Figures of the whole-circuit dc bench: mean of 64 codes after 2 settling codes.

From reset the codes follow a DC input at once: in the run of .ci/run at 86df007 the mean of 64
codes moved by at most one code in 64 (0.18% of FS) when it started anywhere from the first to the
ninth code after reset release, at every corner and speed.
"""

import sys

from kouvel.records import RecordError, bench_frames, levels_and_inputs, print_peaks

SETTLE = 2
AVERAGED = 64


def mean_error_pct(levels, inputs):
    """Distance of the mean level from the mean input, in % of FS."""
    if not levels or len(levels) != len(inputs):
        raise ValueError("levels and inputs must be equal, non-empty lists")
    return 100 * abs(sum(levels) / len(levels) - sum(inputs) / len(inputs))


def main():
    try:
        frames = bench_frames("dc.dat", SETTLE + AVERAGED)
    except RecordError as error:
        print(f"dc record: {error}", file=sys.stderr)
        return 1
    averaged = frames[SETTLE:]
    print(f"mean_err_pct = {mean_error_pct(*levels_and_inputs(averaged)):.4f}")
    print(f"edge_count = {sum(frame.edge for frame in averaged)}")
    print_peaks(frames)
    return 0


if __name__ == "__main__":
    sys.exit(main())
