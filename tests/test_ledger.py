# ----------------------------------------------------------------------------
# test_ledger.py  Tests of the run ledger and the timed process
# ----------------------------------------------------------------------------

import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ngspice  # noqa: E402


def test_ledger_sums_by_group_and_label_from_threads():
    ledger = ngspice.Ledger()

    def record(label, group, cpu):
        ledger.add(label, cpu, time.monotonic(), group)

    threads = [threading.Thread(target=record, args=(f"run{index % 3}", "blocks" if index % 2 else "", 1.5))
               for index in range(12)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert ledger.cpu() == pytest.approx(18.0)
    assert ledger.cpu("blocks") == pytest.approx(9.0)
    assert ledger.by_label("blocks") == {"run1": pytest.approx(3.0), "run0": pytest.approx(3.0),
                                         "run2": pytest.approx(3.0)}


def test_ledger_table_is_in_start_order():
    ledger = ngspice.Ledger()
    late = time.monotonic()
    ledger.add("later", 2.0, late + 0.5)
    ledger.add("earlier", 7.0, late)
    lines = ledger.table()
    assert "earlier" in lines[1] and "later" in lines[2]
    assert lines[1].split()[2] == "7.0"


def test_ledger_run_records_the_runner(tmp_path):
    ledger = ngspice.Ledger()
    log = ledger.run("deck", tmp_path / "ring", "ring", runner=lambda deck, folder, name: f"{name} done", echo=False)
    assert log == "ring done"
    assert [record.label for record in ledger.records] == ["ring (ring)"]


def test_timed_process_output_status_and_cpu():
    output, status, cpu = ngspice.timed_process([sys.executable, "-c", "print(sum(range(3 * 10 ** 6))); exit(3)"])
    assert output.strip() == str(sum(range(3 * 10 ** 6)))
    assert status == 3
    assert cpu > 0.0


def test_timed_process_missing_program_fails():
    with pytest.raises(OSError):
        ngspice.timed_process(["nokit-ngspice-missing"])
