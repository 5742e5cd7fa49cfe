import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kouvel import records, vcmi  # noqa: E402

FRAME_S = 200e-9
PH1_FALL_S = 133.5e-9
TAU_S = 2e-6


def vcmi_at(instant):
    return 0.3 - 0.1 * math.exp(-instant / TAU_S)


def write_record(path, count, reset=6):
    """A synthetic dc record as benches/dc.sp writes it, with VCMI settling exponentially from
    0.2 V to 0.3 V; one frame of 200 ns a code, PH1 falling at 133.5 ns."""
    names = ["time", "ph1", "trk", "valid", "irst", "edge", "vin", "x1", "x2",
             "code0", "code1", "code2", "code3", "code4", "vcmi"]
    points = ((0, 1.2, 1.2), (33e-9, 1.2, 1.2), (34e-9, 1.2, 0.0), (133e-9, 1.2, 0.0),
              (134e-9, 0.0, 0.0), (199e-9, 0.0, 0.0))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index in range(reset + count):
            irst = index < reset
            for offset, ph1, trk in points:
                instant = index * FRAME_S + offset
                row = [instant, ph1, trk, 0.0 if irst else 1.2, 1.2 if irst else 0.0, 0.0, 0.3,
                       0.0, 0.0, 1.2, 0.0, 0.0, 1.2, 0.0, vcmi_at(instant)]
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_known_settling(tmp_path):
    path = tmp_path / "dc.dat"
    write_record(path, 80)
    found = vcmi.settling(path)
    falls = [index * FRAME_S + PH1_FALL_S for index in range(86)]
    final = sum(vcmi_at(instant) for instant in falls[-5:]) / 5
    assert found.final_v == pytest.approx(final, abs=1e-6)
    # the first PH1 fall after the last one more than 1 mV away
    outside = [instant for instant in falls if abs(vcmi_at(instant) - final) > 1e-3]
    assert found.within_s == pytest.approx(falls[falls.index(outside[-1]) + 1], abs=1e-9)
    # the first averaged code is the third frame after the reset
    assert found.first_code_s == pytest.approx(falls[6 + 2], abs=1e-9)
    assert found.at_first_mv == pytest.approx(1e3 * (vcmi_at(falls[8]) - final), abs=0.01)
    averaged = [vcmi_at(instant) for instant in falls[8:8 + 64]]
    assert found.spread_mv == pytest.approx(1e3 * (max(averaged) - min(averaged)), abs=0.01)


def test_short_record_fails(tmp_path):
    path = tmp_path / "dc.dat"
    write_record(path, 40)
    with pytest.raises(records.RecordError, match="truncated"):
        vcmi.settling(path)


def test_record_without_vcmi_fails(tmp_path):
    path = tmp_path / "dc.dat"
    write_record(path, 80)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines if line) + "\n")
    with pytest.raises(records.RecordError, match="no column vcmi"):
        vcmi.settling(path)
