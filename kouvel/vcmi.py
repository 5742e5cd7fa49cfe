"""VCMI's settling in whole-circuit dc records (design review L14).

VCMI is the bias cell's common-mode voltage for the integrators, the summation and the offset
storage. For each dc record (dc.dat of benches/dc.sp, which saves vcmi) this prints its final
value, the time from which it stays within 1 mV of it, its distance from it at the first code
that kouvel.dc_post averages, and its spread over the averaged codes, all read at PH1's falls,
where the codes are registered, so that the ripple of the phases within a frame is left out:

    python3 -m kouvel.vcmi RUN_FOLDER/spec/dc/*/dc.dat
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from kouvel import dc_post, records

BAND_V = 1e-3
FINAL_FRAMES = 5


@dataclass
class Settling:
    final_v: float        # mean at the last FINAL_FRAMES PH1 falls
    within_s: float       # PH1 fall from which VCMI stays within BAND_V of final_v at every PH1 fall
    first_code_s: float   # PH1 fall of the first averaged code
    at_first_mv: float    # VCMI there, less final_v
    spread_mv: float      # largest less smallest VCMI at the averaged codes' PH1 falls


def settling(path):
    """VCMI read at every PH1 fall, so that the ripple of the phases within a frame is left out."""
    columns = records.read_table(path, ["time", "vcmi"])
    time, vcmi = columns["time"], columns["vcmi"]
    frames = records.read_frames(path)
    if len(frames) < FINAL_FRAMES + 1:
        raise records.RecordError(f"{path}: fewer than {FINAL_FRAMES + 1} frames")
    at_falls = [(frame.time, records.value_at(time, vcmi, frame.time)) for frame in frames]
    final = sum(value for _, value in at_falls[-FINAL_FRAMES:]) / FINAL_FRAMES
    within = at_falls[0][0]
    for instant, value in at_falls:
        if abs(value - final) > BAND_V:
            within = instant
    later = [instant for instant, _ in at_falls if instant > within]
    within = later[0] if later else float("inf")
    averaged = records.after_reset(frames, dc_post.SETTLE + dc_post.AVERAGED)[dc_post.SETTLE:]
    at_codes = [records.value_at(time, vcmi, frame.time) for frame in averaged]
    return Settling(final_v=final, within_s=within, first_code_s=averaged[0].time,
                    at_first_mv=1e3 * (at_codes[0] - final),
                    spread_mv=1e3 * (max(at_codes) - min(at_codes)))


def main(paths):
    if not paths:
        print("usage: python3 -m kouvel.vcmi DC_RECORD...", file=sys.stderr)
        return 2
    print("| run | VCMI at the end (V) | within 1 mV from (us) | first averaged code (us) |"
          " VCMI there less the end (mV) | spread over the averaged codes (mV) |")
    print("|---|---|---|---|---|---|")
    for path in paths:
        try:
            found = settling(path)
        except records.RecordError as error:
            print(f"vcmi: {error}", file=sys.stderr)
            return 1
        print(f"| {Path(path).parent.name} | {found.final_v:.4f} | {found.within_s * 1e6:.2f} |"
              f" {found.first_code_s * 1e6:.2f} | {found.at_first_mv:+.2f} | {found.spread_mv:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
