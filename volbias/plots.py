import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure
from matplotlib.layout_engine import ConstrainedLayoutEngine
from matplotlib.lines import Line2D
from matplotlib.ticker import EngFormatter, LogLocator, NullFormatter, ScalarFormatter

from volbias.bench import TARGET
from volbias.measure import read_table
from volbias.trim import HIGHEST_CODE, LOWEST_CODE, RESET_CODE

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "#1f77b4", "slow_cold": "#2ca02c", "fast_hot": "#d62728"}
TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.1, 1.2, 1.3)
SUPPLY_STYLES = {1.1: (0, (2, 2)), 1.2: "-", 1.3: (0, (6, 2))}
MARGIN = 0.3
BAND = (1.0, 10e3)
EDGE_SPIKE = 5e-6       # the switching spikes at a range change end well within this

SIZE = (6.0, 3.8)
DPI = 100
STYLE = {
    "font.size": 8,
    "axes.linewidth": 0.6,
    "axes.grid": True,
    "grid.color": "#dddddd",
    "grid.linewidth": 0.5,
    "lines.linewidth": 1.2,
    "legend.fontsize": 7,
    "legend.frameon": False,
}


class InputError(Exception):
    pass


# reading

def _columns(path, names):
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    try:
        table = read_table(path)
    except ValueError as error:
        raise InputError(str(error)) from error
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise InputError(f"{path} holds a value of {name} that is not finite")
    missing = [name for name in names if name not in table]
    if missing:
        raise InputError(f"{path} lacks {', '.join(missing)}")
    for name in names:
        if np.iscomplexobj(table[name]):
            raise InputError(f"{path} holds {name} as a complex vector")
    return {name: table[name] for name in names}


def _rising(path, column):
    if column.size < 2:
        raise InputError(f"{path} has a single row")
    if np.any(np.diff(column) <= 0):
        raise InputError(f"{path} does not rise strictly in its first column")


def _corner_folders(run_folder, bench):
    folders = {}
    for corner in CORNERS:
        folder = run_folder / "spec" / bench / corner
        if not folder.is_dir():
            raise InputError(f"corner {corner} of {bench} is missing: {folder} does not exist")
        folders[corner] = folder
    return folders


def supply_of(folder):
    """Supply voltage of a run folder, from its header.spice or else its run.sp."""
    folder = Path(folder)
    for name in ("header.spice", "run.sp"):
        path = folder / name
        if path.is_file():
            break
    else:
        raise InputError(f"{folder} holds neither header.spice nor run.sp")

    found = set()
    for line in path.read_text().splitlines():
        match = re.match(r"\.param\s+vdd\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            try:
                found.add(float(match.group(1)))
            except ValueError:
                raise InputError(f"{path} sets vdd to {match.group(1)!r}, not a number") from None
    if not found:
        raise InputError(f"{path} has no line .param vdd=")
    if len(found) > 1:
        raise InputError(f"{path} sets vdd to {sorted(found)}")
    vdd = found.pop()
    if vdd <= 2 * MARGIN:
        raise InputError(f"{path} sets vdd to {vdd} V, too low for the output window")
    return vdd


def read_drift(folder):
    path = folder / "drift.tsv"
    table = _columns(path, ["temp_c", "vdd_v", "current_a"])
    rows = {}
    for temp, vdd, current in zip(table["temp_c"], table["vdd_v"], table["current_a"]):
        key = (round(temp, 6), round(vdd, 6))
        if key in rows:
            raise InputError(f"{path} repeats {temp} C at {vdd} V")
        rows[key] = current
    wanted = {(float(temp), supply) for temp in TEMPERATURES for supply in SUPPLIES}
    if set(rows) != wanted:
        raise InputError(f"{path} does not hold exactly 0, 27 and 70 C at 1.1, 1.2 and 1.3 V")
    if min(rows.values()) <= 0:
        raise InputError(f"{path} holds a current that is not positive")
    return {supply: np.array([rows[(float(temp), supply)] for temp in TEMPERATURES]) for supply in SUPPLIES}


def read_codes(folder):
    path = folder / "codes.tsv"
    table = _columns(path, ["code", "current_a"])
    order = np.argsort(table["code"], kind="stable")
    codes, currents = table["code"][order], table["current_a"][order]
    if codes.size != HIGHEST_CODE - LOWEST_CODE + 1 or not np.array_equal(codes, np.arange(LOWEST_CODE, HIGHEST_CODE + 1)):
        raise InputError(f"{path} does not hold each code from {LOWEST_CODE} to {HIGHEST_CODE} exactly once")
    if np.any(currents <= 0):
        raise InputError(f"{path} holds a current that is not positive")
    return codes, currents


def read_startup(folder):
    path = folder / "startup.txt"
    table = _columns(path, ["time", "iout1"])
    _rising(path, table["time"])
    if table["time"][0] != 0:
        raise InputError(f"{path} starts at {table['time'][0]} s, not at the start of the supply ramp")
    return table["time"], table["iout1"]


def read_output(folder):
    path = folder / "output.txt"
    table = _columns(path, ["v-sweep", "iout1"])
    voltage, current = table["v-sweep"], table["iout1"]
    _rising(path, voltage)
    vdd = supply_of(folder)
    low, high = MARGIN, vdd - MARGIN
    slack = 1e-9
    if voltage[0] > low + slack or voltage[-1] < high - slack:
        raise InputError(f"{path} sweeps {voltage[0]} to {voltage[-1]} V, short of {low} to {high:.3g} V")
    inside = (voltage >= low - slack) & (voltage <= high + slack)
    return voltage[inside], current[inside]


def read_noise(folder):
    path = folder / "noise.txt"
    table = _columns(path, ["frequency", "density"])
    frequency, density = table["frequency"], table["density"]
    _rising(path, frequency)
    if frequency[0] <= 0 or np.any(density <= 0):
        raise InputError(f"{path} holds a frequency or density that is not positive")
    if frequency[0] > BAND[0] * (1 + 1e-9) or frequency[-1] < BAND[1] * (1 - 1e-9):
        raise InputError(f"{path} covers {frequency[0]} to {frequency[-1]} Hz, short of 1 Hz to 10 kHz")
    return frequency, density


def read_range(folder):
    path = folder / "range.tsv"
    table = _columns(path, ["time", "iout1", "range_high"])
    time, current, level = table["time"], table["iout1"], table["range_high"]
    _rising(path, time)

    # range_high low, high and low again: one change each way
    high = level > 0.5
    changes = np.flatnonzero(np.diff(high.astype(int)))
    if high[0] or changes.size != 2:
        raise InputError(f"{path} does not hold range_high rising once and falling once")
    edges = (time[changes[0] + 1], time[changes[1] + 1])

    # the spikes at the edges can swing output 1 below zero for a moment
    if np.any(current[settled(time, edges)] <= 0):
        raise InputError(f"{path} holds a current that is not positive away from the edges")
    return time, current, edges


def settled(time, edges):
    return np.all([np.abs(time - edge) > EDGE_SPIKE for edge in edges], axis=0)


def read_run(run_folder):
    run_folder = Path(run_folder)
    if not (run_folder / "spec").is_dir():
        raise InputError(f"{run_folder} holds no spec folder of a sign-off run")
    records = (
        ("drift", "drift", read_drift),
        ("codes", "codes", read_codes),
        ("startup", "startup", read_startup),
        ("output", "noise", read_output),
        ("noise", "noise", read_noise),
        ("range", "range", read_range),
    )
    data = {}
    for record, bench, reader in records:
        folders = _corner_folders(run_folder, bench)
        data[record] = {corner: reader(folder) for corner, folder in folders.items()}
    return data


# drawing

def _figure(run_name):
    # the run name sits in a strip below the axes that the layout keeps free
    figure = Figure(figsize=SIZE, dpi=DPI, layout=ConstrainedLayoutEngine(rect=(0, 0.035, 1, 0.965)))
    axes = figure.add_subplot()
    figure.text(0.995, 0.008, run_name, ha="right", va="bottom", fontsize=5.5, color="#777777")
    return figure, axes


def _log_axis(axis, decades=False):
    axis.set_major_locator(LogLocator(subs=(1,) if decades else (1, 2, 5)))
    axis.set_major_formatter(EngFormatter() if decades else ScalarFormatter())
    axis.set_minor_formatter(NullFormatter())


def _target(axes):
    axes.axhline(TARGET * 1e9, color="#555555", linewidth=0.6, zorder=1, label="20 nA target")


def draw_drift(axes, data):
    for corner in CORNERS:
        for supply, currents in data[corner].items():
            axes.plot(TEMPERATURES, currents * 1e9, color=COLORS[corner], linestyle=SUPPLY_STYLES[supply], marker="o", markersize=2.5)
    _target(axes)
    handles = [Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="black", linestyle=SUPPLY_STYLES[supply], label=f"{supply} V") for supply in SUPPLIES]
    handles.append(Line2D([], [], color="#555555", linewidth=0.6, label="20 nA target"))
    axes.legend(handles=handles, ncols=3, loc="best")
    axes.set_xticks(TEMPERATURES)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("trimmed output 1 (nA)")


def draw_codes(axes, data):
    for corner in CORNERS:
        codes, currents = data[corner]
        axes.plot(codes, currents * 1e9, color=COLORS[corner], marker="o", markersize=1.8, linewidth=0.8, label=corner)
    resets = [data[corner][1][np.flatnonzero(data[corner][0] == RESET_CODE)[0]] * 1e9 for corner in CORNERS]
    axes.plot([RESET_CODE] * len(resets), resets, linestyle="none", marker="o", markersize=6,
              markerfacecolor="none", markeredgecolor="black", label="reset code 0")
    _target(axes)
    axes.set_yscale("log")
    _log_axis(axes.yaxis)
    axes.set_xlim(LOWEST_CODE - 1, HIGHEST_CODE + 1)
    axes.set_xticks(range(LOWEST_CODE, HIGHEST_CODE + 2, 8))
    axes.legend(loc="upper left")
    axes.set_xlabel("trim pin code")
    axes.set_ylabel("untrimmed output 1 (nA)")


def draw_startup(axes, data):
    for corner in CORNERS:
        time, current = data[corner]
        axes.plot(time * 1e3, current * 1e9, color=COLORS[corner], label=corner)
    axes.set_xlim(0, max(time[-1] for time, _ in data.values()) * 1e3)
    axes.set_ylim(bottom=0)
    axes.legend(loc="lower right")
    axes.set_xlabel("time from the start of the supply ramp (ms)")
    axes.set_ylabel("output 1 (nA)")


def draw_output(axes, data):
    for corner in CORNERS:
        voltage, current = data[corner]
        axes.plot(voltage, current * 1e9, color=COLORS[corner], label=f"{corner}, 0.3 to {voltage[-1]:.1f} V")
    axes.legend(loc="best")
    axes.set_xlabel("output 1 voltage (V)")
    axes.set_ylabel("output 1 (nA)")


def draw_noise(axes, data):
    axes.axvspan(*BAND, facecolor="#ebebeb", edgecolor="#aaaaaa", linewidth=0.6, zorder=0, label="1 Hz to 10 kHz, integrated")
    for corner in CORNERS:
        frequency, density = data[corner]
        axes.plot(frequency, density * 1e15, color=COLORS[corner], label=corner)
    axes.set_xscale("log")
    axes.set_yscale("log")
    _log_axis(axes.xaxis, decades=True)
    _log_axis(axes.yaxis)
    axes.legend(loc="upper right")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output 1 noise (fA/√Hz)")


def draw_range(axes, data):
    rise, fall = data["tt"][2]
    axes.axvspan(rise * 1e6, fall * 1e6, facecolor="#ebebeb", zorder=0, label="range_high = 1")
    for corner in CORNERS:
        time, current, _ = data[corner]
        axes.plot(time * 1e6, current * 1e9, color=COLORS[corner], label=corner)
    axes.set_xlim(min(time[0] for time, _, _ in data.values()) * 1e6, max(time[-1] for time, _, _ in data.values()) * 1e6)

    # the switching edges kick output 1 for well under a microsecond; the axis shows the
    # settling and says that those spikes leave it
    top = 1.3 * max(current[settled(time, edges)].max() for time, current, edges in data.values())
    axes.set_ylim(0, top * 1e9)
    if any(current.max() > top for _, current, _ in data.values()):
        axes.text(0.01, 0.97, "spikes at the edges, under 1 us long, run off the axis",
                  transform=axes.transAxes, va="top", fontsize="small")
    axes.legend(loc="upper right")
    axes.set_xlabel("time from range_high rising (µs)")
    axes.set_ylabel("trimmed output 1 (nA)")


PLOTS = {
    "drift.png": ("drift", draw_drift),
    "codes.png": ("codes", draw_codes),
    "startup.png": ("startup", draw_startup),
    "output_voltage.png": ("output", draw_output),
    "noise.png": ("noise", draw_noise),
    "range_change.png": ("range", draw_range),
}


def write_plots(run_folder, run_name, output_folder):
    if not run_name.strip():
        raise InputError("the run name is empty")

    # every input is read before the first plot is drawn, so a bad record leaves no plot behind
    data = read_run(run_folder)

    output_folder = Path(output_folder)
    output_folder.mkdir(parents=True, exist_ok=True)

    written = []
    with matplotlib.rc_context(STYLE):
        for name, (record, draw) in PLOTS.items():
            figure, axes = _figure(run_name)
            draw(axes, data[record])
            path = output_folder / name
            figure.savefig(path, dpi=DPI, metadata={"Software": None})
            written.append(path)
    return written


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 3:
        raise SystemExit("usage: python3 -m volbias.plots RUN_FOLDER \"RUN NAME\" OUTPUT_FOLDER")
    try:
        written = write_plots(*arguments)
    except InputError as error:
        raise SystemExit(f"plots: {error}") from None
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
