import sys

import pytest

from volbias import runtime

BUSY = [sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"]
IDLE = [sys.executable, "-c", "import time; time.sleep(0.4)"]


def test_busy_command_counts_its_cpu():
    status, cpu, wall = runtime.measure(BUSY)
    assert status == 0
    assert 0.35 < cpu < 0.8
    assert wall >= cpu * 0.9


def test_idle_command_counts_wall_not_cpu():
    status, cpu, wall = runtime.measure(IDLE)
    assert status == 0
    assert cpu < 0.2
    assert wall >= 0.4


def test_exit_status_passes_through(tmp_path):
    record = tmp_path / "record.tsv"
    assert runtime.main(["run", str(record), "failing", "--", sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert runtime.read(record)[0][0] == "failing"
    assert runtime.read(record)[0][3] == 3


def test_record_round_trip_and_total(tmp_path):
    record = tmp_path / "record.tsv"
    runtime.append(record, "volbias", 0, 3000.0, 600.0)
    runtime.append(record, "core", 1, 120.0, 30.0)
    assert runtime.read(record) == [("volbias", 3000.0, 600.0, 0), ("core", 120.0, 30.0, 1)]
    text = runtime.table(runtime.read(record))
    assert "     - 50.0\n" in text
    assert "   * - all\n     - 52.0\n     - 10.5\n" in text


@pytest.mark.parametrize("content", ["", "volbias 3000 600 0\n", "volbias\t3000\t600\n", "volbias\tlong\t600\t0\n",
                                     "volbias\t-1\t600\t0\n", "volbias\t1\t2\t0\textra\n"])
def test_garbled_record_raises(tmp_path, content):
    record = tmp_path / "record.tsv"
    record.write_text(content)
    with pytest.raises(ValueError):
        runtime.read(record)


def test_missing_record_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        runtime.read(tmp_path / "absent.tsv")


def test_label_with_space_raises(tmp_path):
    with pytest.raises(ValueError):
        runtime.append(tmp_path / "record.tsv", "two words", 0, 1.0, 1.0)


def write_record(path, rows):
    for label, cpu, wall in rows:
        runtime.append(path, label, 0, cpu, wall)
    return runtime.read(path)


def test_compared_gives_each_ratio_and_the_total(tmp_path):
    steps = write_record(tmp_path / "run.tsv", [("core", 120.0, 60.0), ("volbias", 6000.0, 1200.0)])
    base = write_record(tmp_path / "landed.tsv", [("volbias", 3000.0, 600.0), ("core", 240.0, 60.0)])
    text = runtime.compared(steps, base)
    assert "   * - core\n     - 2.0\n     - 1.0\n     - 0\n     - 4.0\n     - 1.0\n     - 0.50\n" in text
    assert "   * - volbias\n     - 100.0\n     - 20.0\n     - 0\n     - 50.0\n     - 10.0\n     - 2.00\n" in text
    assert "   * - all\n     - 102.0\n     - 21.0\n     -\n     - 54.0\n     - 11.0\n     - 1.89\n" in text


def test_compared_marks_a_step_the_landed_commit_lacks(tmp_path):
    steps = write_record(tmp_path / "run.tsv", [("core", 120.0, 60.0), ("bank", 60.0, 30.0), ("volbias", 6000.0, 1200.0)])
    base = write_record(tmp_path / "landed.tsv", [("volbias", 3000.0, 600.0), ("core", 240.0, 60.0)])
    text = runtime.compared(steps, base)
    assert "   * - bank\n     - 1.0\n     - 0.5\n     - 0\n     - new step\n     -\n     -\n" in text
    assert "   * - all\n     - 103.0\n     - 21.5\n     -\n     - 54.0\n     - 11.0\n     - 1.91\n" in text


@pytest.mark.parametrize("landed", [[("core", 120.0, 60.0), ("model", 1.0, 1.0)],
                                    [("core", 120.0, 60.0), ("volbias", 3000.0, 600.0), ("model", 1.0, 1.0)],
                                    [("core", 120.0, 60.0), ("core", 120.0, 60.0), ("volbias", 3000.0, 600.0)],
                                    [("core", 0.0, 60.0), ("volbias", 3000.0, 600.0)]])
def test_compared_refuses_records_that_do_not_match(tmp_path, landed):
    steps = write_record(tmp_path / "run.tsv", [("core", 120.0, 60.0), ("volbias", 6000.0, 1200.0)])
    base = write_record(tmp_path / "landed.tsv", landed)
    with pytest.raises(ValueError):
        runtime.compared(steps, base)


def test_doc_beside_the_landed_run(tmp_path):
    write_record(tmp_path / "run.tsv", [("core", 120.0, 60.0)])
    write_record(tmp_path / "landed.tsv", [("core", 60.0, 30.0)])
    output = tmp_path / "cpu_time.rst"
    assert runtime.main(["doc", str(tmp_path / "run.tsv"), "this run", "8", str(output),
                         str(tmp_path / "landed.tsv"), "the landed run"]) == 0
    text = output.read_text()
    assert "this run" in text and "the landed run" in text and "     - 2.00\n" in text
