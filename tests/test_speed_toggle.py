import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "speed_toggle_record.dat"

sys.path.insert(0, str(ROOT))
from kouvel import records, speed_toggle_post  # noqa: E402

# The hand-written record holds 2 reset frames and 2 codes fast, a change to slow with one cut
# frame, 3 held frames and 5 codes, then a change to fast with 3 held frames and 5 codes, so it
# is read with a hold of 3, 1 settling code and 4 averaged ones.
HOLD, SETTLE, AVERAGED = 3, 1, 4


def measured(path=RECORD, change=None):
    columns = records.read_table(path, speed_toggle_post.COLUMNS)
    if change:
        change(columns)
    return speed_toggle_post.measure(columns, records.read_frames(path), SETTLE, AVERAGED)


def test_known_record():
    valid_before, changes, sync_seen = measured()
    assert valid_before == 2
    slow, fast = changes
    assert (slow.slow, slow.hold_frames, slow.cut_frames, slow.valid_in_hold) == (True, 3, 1, 0)
    assert (fast.slow, fast.hold_frames, fast.cut_frames, fast.valid_in_hold) == (False, 3, 0, 0)
    # slow codes 13 12 13 13 at 0.5 FS; fast codes 12 at 0.5 FS
    assert slow.mean_err_pct == pytest.approx(0.0, abs=1e-9)
    assert fast.mean_err_pct == pytest.approx(100 * (0.5 - 7 / 17))
    assert not sync_seen
    found = speed_toggle_post.misses(valid_before, changes, sync_seen, HOLD)
    assert found == ["fast: mean error 8.824% of FS"]


def test_hold_length_is_judged():
    found = speed_toggle_post.misses(*measured(), hold=4)
    assert sum("IRST for 3 whole frames" in text for text in found) == 2


def test_sync_err_is_seen():
    def raise_sync_err(columns):
        columns["sync_err"][-20] = 1.2

    assert measured(change=raise_sync_err)[2]


def test_truncated_record_fails(tmp_path):
    lines = RECORD.read_text().splitlines()
    cut = tmp_path / "speed_toggle.dat"
    cut.write_text("\n".join(lines[:-12]) + "\n")
    with pytest.raises(records.RecordError, match="truncated"):
        measured(cut)


def test_main_fails_on_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert speed_toggle_post.main() == 1
