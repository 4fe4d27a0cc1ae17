import os

import pytest

from volbias import runtime


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, time in (("run.sp", start), ("run.log", stop), ("post.log", (start + stop) / 2)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (time, time))


def test_run_seconds_from_first_and_last_file(tmp_path):
    make_run(tmp_path / "run", 1000.0, 1042.5)
    assert runtime.run_seconds(tmp_path / "run") == pytest.approx(42.5)


def test_bench_totals_sum_samples(tmp_path):
    make_run(tmp_path / "codes" / "tt", 0.0, 40.0)
    make_run(tmp_path / "codes" / "tt_sample_1", 0.0, 50.0)
    make_run(tmp_path / "codes" / "tt_sample_2", 100.0, 130.0)
    make_run(tmp_path / "supply" / "tt", 0.0, 20.0)
    totals = runtime.bench_seconds(tmp_path)
    assert totals["codes"] == (3, pytest.approx(120.0), pytest.approx(50.0))
    assert totals["supply"] == (1, pytest.approx(20.0), pytest.approx(20.0))


def test_table_orders_by_time_and_totals(tmp_path):
    text = runtime.table({"supply": (1, 20.0, 20.0), "codes": (3, 120.0, 50.0)})
    assert text.index("codes") < text.index("supply")
    assert "   * - all\n     - 4\n     - 140" in text


def test_empty_or_missing_folders_raise(tmp_path):
    with pytest.raises(ValueError):
        runtime.bench_seconds(tmp_path)
    (tmp_path / "codes").mkdir()
    with pytest.raises(ValueError):
        runtime.bench_seconds(tmp_path)
    (tmp_path / "codes" / "tt").mkdir()
    (tmp_path / "codes" / "tt" / "run.sp").write_text("x")
    with pytest.raises(ValueError):
        runtime.bench_seconds(tmp_path)
    with pytest.raises(FileNotFoundError):
        runtime.bench_seconds(tmp_path / "absent")


def test_main_names_the_run(tmp_path):
    make_run(tmp_path / "spec" / "codes" / "tt", 0.0, 40.0)
    output = tmp_path / "cpu_time.rst"
    runtime.main([str(tmp_path / "spec"), "8", "the run of commit abc1234", str(output)])
    text = output.read_text()
    assert "the run of commit abc1234" in text and "on 8 cores" in text
    with pytest.raises(SystemExit):
        runtime.main([str(tmp_path / "spec"), "8", str(output)])
