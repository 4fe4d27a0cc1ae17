import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from volbias import plots
from volbias.plots import InputError, supply_of

ROOT = Path(__file__).parent.parent
SUPPLY = {"tt": 1.2, "slow_cold": 1.1, "fast_hot": 1.3}
UNTRIMMED = {"tt": 19e-9, "slow_cold": 13e-9, "fast_hot": 31e-9}
NAMES = ("drift.png", "codes.png", "startup.png", "output_voltage.png", "noise.png", "range_change.png")


def write_table(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def make_run(folder):
    spec = folder / "spec"
    for corner, vdd in SUPPLY.items():
        reset = UNTRIMMED[corner]

        rows = [(temp, supply, 20e-9 * (1 + 0.002 * (temp - 27) + 0.02 * (supply - 1.2)))
                for temp in (0, 27, 70) for supply in (1.1, 1.2, 1.3)]
        write_table(spec / "drift" / corner / "drift.tsv", ("temp_c", "vdd_v", "current_a"), rows)

        rows = [(code, reset * 1.017**code) for code in range(-32, 32)]
        write_table(spec / "codes" / corner / "codes.tsv", ("code", "current_a"), rows)

        time = np.linspace(0, 3e-3, 301)
        current = reset * (1 - np.exp(-time / 100e-6)) + 1e-11
        rows = np.column_stack((time, current, 0 * time, 0 * time, 0 * time))
        write_table(spec / "startup" / corner / "startup.txt", ("time", "iout1", "sense", "inject_vbp", "inject_x"), rows)

        noise = spec / "noise" / corner
        voltage = np.linspace(0.3, 1.0, 36)
        write_table(noise / "output.txt", ("v-sweep", "iout1"), np.column_stack((voltage, reset * (1 + 0.002 * voltage))))
        frequency = np.logspace(np.log10(0.5), np.log10(20e3), 93)
        density = 1e-12 / np.sqrt(frequency) + 7e-14
        write_table(noise / "noise.txt", ("frequency", "density"), np.column_stack((frequency, density)))
        (noise / "run.sp").write_text(f"* run at {corner}\n.temp 27\n.param vdd={vdd}\n.end\n")

        time = np.linspace(-0.1e-3, 1.05e-3, 116)
        level = ((time > -1e-9) & (time < 0.4e-3 - 1e-9)).astype(float)
        current = 20e-9 * (1 + 4 * level)
        write_table(spec / "range" / corner / "range.tsv", ("time", "iout1", "range_high"),
                    np.column_stack((time, current, level)))
    return folder


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path / "run")


def fails(run, tmp_path, text=None):
    output = tmp_path / "img"
    with pytest.raises(SystemExit) as raised:
        plots.main([str(run), "synthetic run", str(output)])
    assert raised.value.code not in (None, 0)
    if text:
        assert text in str(raised.value.code)
    assert not list(output.glob("*.png"))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# plots

def test_every_plot(run, tmp_path):
    output = tmp_path / "img"
    written = plots.write_plots(run, "synthetic run", output)
    assert sorted(path.name for path in written) == sorted(NAMES)
    for name in NAMES:
        path = output / name
        with Image.open(path) as image:
            assert image.format == "PNG"
            assert image.size == (600, 380)
        assert path.stat().st_size < 80e3


def test_command_line(run, tmp_path):
    output = tmp_path / "img"
    result = subprocess.run([sys.executable, "-m", "volbias.plots", str(run), "synthetic run", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in output.iterdir()) == sorted(NAMES)

    (run / "spec" / "noise" / "tt" / "noise.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "volbias.plots", str(run), "synthetic run", str(tmp_path / "other")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "noise.txt does not exist" in result.stderr
    assert "Traceback" not in result.stderr


def test_empty_run_name(run, tmp_path):
    with pytest.raises(SystemExit) as raised:
        plots.main([str(run), " ", str(tmp_path / "img")])
    assert raised.value.code not in (None, 0)


# missing or garbled input

RECORDS = ["drift/slow_cold/drift.tsv", "codes/tt/codes.tsv", "startup/fast_hot/startup.txt",
           "noise/tt/output.txt", "noise/slow_cold/noise.txt", "range/tt/range.tsv"]


@pytest.mark.parametrize("record", RECORDS)
def test_missing_file(run, tmp_path, record):
    (run / "spec" / record).unlink()
    fails(run, tmp_path, "does not exist")


@pytest.mark.parametrize("bench", ["drift", "codes", "startup", "noise", "range"])
def test_missing_corner(run, tmp_path, bench):
    for path in sorted((run / "spec" / bench / "fast_hot").iterdir()):
        path.unlink()
    (run / "spec" / bench / "fast_hot").rmdir()
    fails(run, tmp_path, "corner fast_hot")


@pytest.mark.parametrize("record, old, new", [
    ("drift/tt/drift.tsv", "current_a", "current"),
    ("codes/tt/codes.tsv", "code ", "pin "),
    ("startup/tt/startup.txt", "iout1", "iout2"),
    ("noise/fast_hot/output.txt", "v-sweep", "sweep"),
    ("noise/tt/noise.txt", "density", "onoise"),
    ("range/slow_cold/range.tsv", "range_high", "range"),
])
def test_missing_column(run, tmp_path, record, old, new):
    edit(run / "spec" / record, old, new)
    fails(run, tmp_path, "lacks")


@pytest.mark.parametrize("record", RECORDS)
@pytest.mark.parametrize("garble", ["1.2.3e-9", "nan", "inf", "-"])
def test_garbled_number(run, tmp_path, record, garble):
    path = run / "spec" / record
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[-1] = garble
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    fails(run, tmp_path)


@pytest.mark.parametrize("record", RECORDS)
def test_short_row(run, tmp_path, record):
    path = run / "spec" / record
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    fails(run, tmp_path, "fields")


@pytest.mark.parametrize("record", RECORDS)
def test_header_only(run, tmp_path, record):
    path = run / "spec" / record
    path.write_text(path.read_text().splitlines()[0] + "\n")
    fails(run, tmp_path, "no data rows")


@pytest.mark.parametrize("change", ["drop", "repeat", "shift", "fraction"])
def test_codes_not_the_whole_range(run, tmp_path, change):
    path = run / "spec" / "codes" / "slow_cold" / "codes.tsv"
    lines = path.read_text().splitlines()
    header, rows = lines[0], lines[1:]
    if change == "drop":
        rows = rows[:-1]
    elif change == "repeat":
        rows[10] = rows[11]
    elif change == "shift":
        rows = [f"{float(row.split()[0]) + 32:.6e} {row.split()[1]}" for row in rows]
    else:
        rows[20] = f"-11.5 {rows[20].split()[1]}"
    path.write_text("\n".join([header] + rows) + "\n")
    fails(run, tmp_path, "-32 to 31")


def test_codes_in_any_order(run, tmp_path):
    path = run / "spec" / "codes" / "tt" / "codes.tsv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert len(plots.write_plots(run, "synthetic run", tmp_path / "img")) == len(NAMES)


@pytest.mark.parametrize("change", ["drop", "repeat", "other"])
def test_drift_not_the_whole_grid(run, tmp_path, change):
    path = run / "spec" / "drift" / "fast_hot" / "drift.tsv"
    lines = path.read_text().splitlines()
    if change == "drop":
        del lines[4]
    elif change == "repeat":
        lines[4] = lines[5]
    else:
        lines[4] = lines[4].replace("2.700000e+01", "2.500000e+01", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(run, tmp_path)


def test_negative_current(run, tmp_path):
    edit(run / "spec" / "codes" / "tt" / "codes.tsv", "\n-3.200000e+01 ", "\n-3.200000e+01 -")
    fails(run, tmp_path, "not positive")


def test_sweep_short_of_high_supply(run, tmp_path):
    path = run / "spec" / "noise" / "fast_hot" / "output.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    fails(run, tmp_path, "short of")


def test_noise_short_of_band(run, tmp_path):
    path = run / "spec" / "noise" / "tt" / "noise.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-15]) + "\n")
    fails(run, tmp_path, "short of")


def test_range_changes_read(run):
    time, current, (rise, fall) = plots.read_range(run / "spec" / "range" / "tt")
    assert rise == pytest.approx(0.0, abs=1e-9)
    assert fall == pytest.approx(0.4e-3, abs=1e-9)
    assert current.max() == pytest.approx(100e-9)


@pytest.mark.parametrize("change", ["never", "stays", "twice", "starts high"])
def test_range_not_one_change_each_way(run, tmp_path, change):
    path = run / "spec" / "range" / "fast_hot" / "range.tsv"
    table = np.loadtxt(path, skiprows=1)
    if change == "never":
        table[:, 2] = 0
    elif change == "stays":
        table[table[:, 0] > 0, 2] = 1
    elif change == "twice":
        table[-10:-5, 2] = 1
    else:
        table[0, 2] = 1
    write_table(path, ("time", "iout1", "range_high"), table)
    fails(run, tmp_path, "rising once and falling once")


def test_range_current_not_positive(run, tmp_path):
    path = run / "spec" / "range" / "tt" / "range.tsv"
    table = np.loadtxt(path, skiprows=1)
    table[60, 1] = 0
    write_table(path, ("time", "iout1", "range_high"), table)
    fails(run, tmp_path, "not positive")


def test_range_spike_below_zero_at_an_edge(run, tmp_path):
    path = run / "spec" / "range" / "tt" / "range.tsv"
    table = np.loadtxt(path, skiprows=1)
    table = np.insert(table, 11, [2e-6, -15e-9, 1.0], axis=0)
    write_table(path, ("time", "iout1", "range_high"), table)
    time, current, (rise, fall) = plots.read_range(path.parent)
    assert current.min() == pytest.approx(-15e-9)
    assert rise == pytest.approx(0.0, abs=1e-9)
    plots.write_plots(run, "test run", tmp_path)


def test_no_spec_folder(tmp_path):
    fails(tmp_path, tmp_path, "no spec folder")


# supply voltage

@pytest.mark.parametrize("vdd", [1.1, 1.2, 1.3])
@pytest.mark.parametrize("name", ["header.spice", "run.sp"])
def test_supply(tmp_path, vdd, name):
    (tmp_path / name).write_text(f"* run\n.temp 27\n.param vdd={vdd}\n.include cells.spice\n.param vdd={vdd}\n.end\n")
    assert supply_of(tmp_path) == vdd


def test_supply_from_header_first(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.1\n")
    (tmp_path / "run.sp").write_text(".param vdd=1.3\n")
    assert supply_of(tmp_path) == 1.1


@pytest.mark.parametrize("text", [
    "* run\n.temp 27\n.param code=0\n",
    "* run\n* .param vdd=1.2\n",
    ".param vdd=1.2V\n",
    ".param vdd=1.1\n.param vdd=1.3\n",
])
def test_supply_fails(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(InputError):
        supply_of(tmp_path)


def test_supply_without_file(tmp_path):
    with pytest.raises(InputError, match="neither"):
        supply_of(tmp_path)


def test_plots_fail_without_supply_line(run, tmp_path):
    edit(run / "spec" / "noise" / "slow_cold" / "run.sp", ".param vdd=1.1\n", "")
    fails(run, tmp_path, ".param vdd")


def test_output_range_follows_supply(run):
    for corner, vdd in SUPPLY.items():
        voltage, current = plots.read_output(run / "spec" / "noise" / corner)
        assert voltage[0] == pytest.approx(0.3)
        assert voltage[-1] == pytest.approx(vdd - 0.3)
        assert current.size == voltage.size


def test_complex_vector(run, tmp_path):
    path = run / "spec" / "noise" / "tt" / "noise.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["frequency density density"] + [line + " 0" for line in lines[1:]]) + "\n")
    fails(run, tmp_path, "complex")
