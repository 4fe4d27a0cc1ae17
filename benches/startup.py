import argparse
import os
import re

import numpy as np

from volbias.bench import HIGHEST_CODE, LOWEST_CODE, RANGE_RATIO, RESET_CODE, RUNNING, corner, run_folder
from volbias.macro import ROOT, deck, defined_cells, ran_to_end
from volbias.measure import emit, read_table, settling, window_mean
from volbias.ngspice import Session

RAMP = 10e-6
STOP = 3e-3
WINDOW = 0.5e-3
RANGES = {"low": 1, "high": RANGE_RATIO}
RECORD = "startup.txt"
COLUMNS = ["time", "iout1", "sense", "inject_vbp", "inject_x"]

# blocks that a deck may take from their own netlists in place of signoff's
SCHEMATICS = {
    "core": ["circuits/core.spice", "circuits/trim_array.spice"],
    "mirror_bank": ["circuits/mirror_bank.spice"],
    "trim_decoder": ["build/decoder/trim_decoder.spice"],
}

# the start-up's PMOS devices by gate and channel nets, because the extraction renumbers them
# and may swap drain and source
ROLES = {
    "sense": ("vbp", {"kickb", "vdd"}),
    "inject_vbp": ("kickb", {"vbp", "vss"}),
    "inject_x": ("kickb", {"vdd", "x"}),
}
MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)


def startup_devices(netlist):
    """Instance and model of each start-up device named in ROLES, found in the netlist's startup subcircuit."""
    text = re.sub(r"\n\+", " ", netlist)
    bodies = re.findall(r"^\.subckt\s+startup\s.*?$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if len(bodies) != 1:
        raise SystemExit(f"the netlist defines {len(bodies)} startup subcircuits, not one")

    found = {role: [] for role in ROLES}
    for line in bodies[0].splitlines():
        words = [word.lower() for word in line.split() if "=" not in word]
        if len(words) < 2 or not MOS.fullmatch(words[-1]):
            continue
        name, model, nodes = words[0], words[-1], words[1:-1]
        if len(nodes) != 4 or not name.startswith("x"):
            raise SystemExit(f"cannot read the start-up device line {line.strip()!r}")
        drain, gate, source, _ = nodes
        roles = [role for role, (net, channel) in ROLES.items()
                 if model == "sg13_lv_pmos" and gate == net and {drain, source} == channel]
        if not roles:
            raise SystemExit(f"the start-up device {name} ({model} {' '.join(nodes)}) has no known role")
        found[roles[0]].append((name, model))

    wrong = {role: len(devices) for role, devices in found.items() if len(devices) != 1}
    if wrong:
        counts = ", ".join(f"{count} {role}" for role, count in wrong.items())
        raise SystemExit(f"the start-up holds {counts}, where exactly one of each is expected")
    return {role: devices[0] for role, devices in found.items()}


def probe(instance, model):
    return f"@n.xdut.xstartup.{instance}.n{model}[ids]"


def trim_code():
    value = os.environ.get("SIGNOFF_CODE")
    if value is None:
        return RESET_CODE
    code = float(value)
    if code != int(code) or not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise SystemExit(f"code {value} is not a trim code from {LOWEST_CODE} to {HIGHEST_CODE}")
    return int(code)


def schematics(netlist, blocks):
    """The netlists of the named blocks, none of which signoff's netlist may hold."""
    held = defined_cells(netlist) & set(blocks)
    if held:
        raise SystemExit(f"signoff's netlist holds {', '.join(sorted(held))}, so no schematic of it is included")
    paths = [ROOT / path for block in blocks for path in SCHEMATICS[block]]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SystemExit(f"missing {', '.join(missing)} (make decoder builds the decoder's netlist)")
    return "\n".join(path.read_text() for path in paths)


def report(table, scale):
    time = table["time"]
    settle, final, slope = settling(time, table["iout1"], tolerance=0.05, window=WINDOW)
    if not RUNNING[0] * scale < final < RUNNING[1] * scale:
        raise SystemExit(f"output 1 ends at {final:.4g} A, so the core never reached its running state")

    # every dc path through the start-up circuit, once running
    quiet = sum(np.abs(table[name]) for name in COLUMNS[2:])
    idle = window_mean(time, quiet, time[-1] - WINDOW, time[-1])

    emit("settle_us", settle * 1e6 if np.isfinite(settle) else time[-1] * 1e6)
    emit("final_na", final * 1e9)
    emit("slope_pct_per_ms", slope)
    emit("startup_current_na", idle * 1e9)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m benches.startup")
    parser.add_argument("range", choices=RANGES)
    parser.add_argument("--schematic", nargs="+", choices=SCHEMATICS, default=[])
    arguments = parser.parse_args()

    conditions = corner()
    devices = startup_devices(conditions["netlist"])
    netlist = conditions["netlist"] + "\n" + schematics(conditions["netlist"], arguments.schematic)
    supply = f"vdd vdd 0 pwl(0 0 {RAMP} {conditions['vdd']})"
    folder = run_folder()
    with Session(folder) as session:
        session.load(deck({**conditions, "netlist": netlist}, supply, code=trim_code()))
        if arguments.range == "high":
            session.alter("vrange", 1)
        session.command("save i(vout1) " + " ".join(probe(*device) for device in devices.values()))
        session.command(f"tran 5u {STOP}")
        ran_to_end(session.vector("time"), STOP, "the start-up transient")
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        session.command("let iout1 = -i(vout1)")
        for role, device in devices.items():
            session.command(f"let {role} = {probe(*device)}")
        session.command(f"wrdata {RECORD} {' '.join(COLUMNS[1:])}")
    report(read_table(folder / RECORD, COLUMNS), RANGES[arguments.range])


if __name__ == "__main__":
    main()
