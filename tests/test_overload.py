import dataclasses
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "overload_record.dat"

sys.path.insert(0, str(ROOT))
from kouvel import overload_post, records  # noqa: E402

# The hand-written record holds 6 reset frames and 3 codes at -0.75 FS, then at +0.75 FS two
# edge codes, IRST from sample 2 for 7 codes and codes 17 14 14 15 15 from sample 9. It is read
# with 1 settling code and 4 averaged ones.
SETTLE, AVERAGED = 1, 4


def measured(frames=None):
    if frames is None:
        frames = records.read_frames(RECORD)
    return overload_post.measure(frames, overload_post.load_model(), SETTLE, AVERAGED)


def test_known_record():
    recovery = measured()
    assert recovery.codes_before == 3
    assert (recovery.fire_sample, recovery.model_fire_sample) == (2, 2)
    assert recovery.edge_codes == 2
    assert (recovery.valid_sample, recovery.model_valid_sample) == (9, 9)
    assert recovery.invalid_after == 0
    # codes 14 14 15 15 against the model's 15 15 15 15, at 0.75 FS
    assert recovery.mean_err_pct == pytest.approx(100 * (0.75 - 12 / 17))
    assert recovery.model_mean_err_pct == pytest.approx(100 * (13 / 17 - 0.75))
    assert overload_post.misses(recovery) == ["mean error 4.412% of FS after the recovery"]


def test_late_valid_is_a_miss():
    frames = records.read_frames(RECORD)
    late = frames[9 + 9]
    frames[9 + 9] = dataclasses.replace(late, valid=False)
    recovery = measured(frames)
    assert recovery.valid_sample == 10
    assert recovery.invalid_after == 1
    assert "VALID back at sample 10, the model 9" in overload_post.misses(recovery)


def test_no_firing_is_a_miss():
    frames = [dataclasses.replace(frame, irst=False) if index >= 11 else frame
              for index, frame in enumerate(records.read_frames(RECORD))]
    recovery = measured(frames)
    assert recovery.fire_sample == -1
    assert "the overload rule never fires" in overload_post.misses(recovery)


def test_truncated_record_fails(tmp_path):
    lines = RECORD.read_text().splitlines()
    cut = tmp_path / "overload.dat"
    cut.write_text("\n".join(lines[:-6]) + "\n")
    with pytest.raises(records.RecordError, match="truncated"):
        measured(records.read_frames(cut))


def test_main_fails_on_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overload_post.main() == 1
