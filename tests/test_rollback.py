import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kouvel import records, rollback  # noqa: E402

PERIOD = rollback.CKL_PERIOD_S


def write_log(path, pairs, garble=False):
    lines = ["Circuit: test"]
    for analog, logic in pairs:
        lines += ["Instance: acosim   Message: XSPICE time is behind vtime:",
                  f"XSPICE {analog:.15e}", "" if garble else f"Cosim  {logic:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")


def write_record(path, cmp_flip=None):
    rows = ["time cmp"]
    for step in range(0, 2000):
        instant = step * 0.1e-9
        level = 1.2 if cmp_flip is not None and instant >= cmp_flip else 0.0
        rows.append(f"{instant:.6e} {level}")
    path.write_text("\n".join(rows) + "\n")


def test_falling_edge_reads_no_input(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, [(6 * PERIOD - 0.3e-9, 6 * PERIOD)])
    found = rollback.rollbacks(log)
    assert [entry.rising for entry in found] == [False]
    assert found[0].cmp_held is None


def test_rising_edge_with_settled_cmp(tmp_path):
    log, record = tmp_path / "run.log", tmp_path / "dc.dat"
    edge = 4.5 * PERIOD
    write_log(log, [(edge - 0.5e-9, edge)])
    write_record(record, cmp_flip=edge - 10e-9)
    assert rollback.rollbacks(log, record)[0].cmp_held is True


def test_rising_edge_with_moving_cmp(tmp_path):
    log, record = tmp_path / "run.log", tmp_path / "dc.dat"
    edge = 4.5 * PERIOD
    write_log(log, [(edge - 0.5e-9, edge)])
    write_record(record, cmp_flip=edge - 1e-9)
    assert rollback.rollbacks(log, record)[0].cmp_held is False


def test_counts_in_both_orders(tmp_path, capsys):
    log, record = tmp_path / "run.log", tmp_path / "dc.dat"
    write_record(record, cmp_flip=4.5 * PERIOD - 1e-9)
    pairs = [(2 * PERIOD - 1e-10, 2 * PERIOD), (4.5 * PERIOD - 1e-10, 4.5 * PERIOD)]
    for order in (pairs, pairs[::-1]):
        write_log(log, order)
        assert rollback.main(["rollback", str(log), str(record)]) == 0
        assert "2 rollbacks, 1 at falling edges, 1 at rising edges (1 with CMP moving" in capsys.readouterr().out


def test_message_without_times_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, [(6 * PERIOD - 0.3e-9, 6 * PERIOD)], garble=True)
    with pytest.raises(records.RecordError, match="without its times"):
        rollback.rollbacks(log)


def test_time_off_the_clock_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, [(6.2 * PERIOD - 0.3e-9, 6.2 * PERIOD)])
    with pytest.raises(records.RecordError, match="not at a CKL edge"):
        rollback.rollbacks(log)


def test_missing_log_fails(tmp_path):
    assert rollback.main(["rollback", str(tmp_path / "absent.log")]) == 1
