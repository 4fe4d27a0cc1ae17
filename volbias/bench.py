import os
from pathlib import Path

from volbias.measure import read_table
from volbias.trim import HIGHEST_CODE, LOWEST_CODE, RESET_CODE

TARGET = 20e-9

# range_high = 1 sets every output to five times the low range's current
RANGE_RATIO = 5

# the trim range over every corner, 7 to 53 nA, sits well inside these bounds
RUNNING = (0.25 * TARGET, 4 * TARGET)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: benches run under signoff")
    path = Path(folder)
    if not path.is_dir():
        raise SystemExit(f"run folder {path} does not exist")
    return path


def corner():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set: benches run under signoff")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
    }


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise SystemExit("SIGNOFF_VDD is not set: benches run under signoff")
    return float(value)


def pin_levels(code, vdd):
    """Levels of trim0 to trim5 for a signed trim code, two's complement."""
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise ValueError(f"code {code} outside {LOWEST_CODE} to {HIGHEST_CODE}")
    bus = code & 63
    return [vdd if bus >> bit & 1 else 0.0 for bit in range(6)]


def running(output, kickb, vdd, range_high=0):
    # an operating point can land on the zero-current state of the self-biased core
    scale = RANGE_RATIO if range_high else 1
    if not RUNNING[0] * scale < output < RUNNING[1] * scale:
        raise SystemExit(f"output 1 is {output:.4g} A, so the operating point is not the running state")
    if kickb < 0.9 * vdd:
        raise SystemExit(f"kickb is {kickb:.3g} V against {vdd:.3g} V, so the start-up circuit is still injecting")


def operating_point(path, names=()):
    names = ["iout1", "kickb", "supply", *names]
    table = read_table(path, names)
    if len(table["iout1"]) != 1:
        raise SystemExit(f"{path} holds {len(table['iout1'])} rows, not one operating point")
    point = {name: float(values[0].real) for name, values in table.items()}
    running(point["iout1"], point["kickb"], point["supply"])
    return point
