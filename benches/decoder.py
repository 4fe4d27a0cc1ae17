#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path.cwd()
BENCH = ROOT / "tb/trim_decoder_tb.sv"
RTL = ROOT / "rtl/trim_decoder.sv"
NETLIST = ROOT / "build/decoder/trim_decoder.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def require(path, what):
    if not path.is_file():
        raise BenchError(f"{what} not found: {path}")
    return path


def cell_models():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [require(folder / name, "cell model") for name in CELL_MODELS]


def run(command, workdir, log):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def parse(label, text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in figures:
            raise BenchError(f"{label}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{label}: cannot read {name} from {line.strip()!r}")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"{label}: no result line for {', '.join(missing)}")
    return figures


def simulate(label, sources, workdir):
    compiled = workdir / f"{label}.vvp"
    result = run(["iverilog", "-g2012", "-o", str(compiled), *map(str, sources)],
                 workdir, workdir / f"{label}_compile.log")
    if result.returncode != 0:
        raise BenchError(f"{label}: compilation failed\n{result.stdout}{result.stderr}")

    result = run(["vvp", "-n", str(compiled)], workdir, workdir / f"{label}.log")
    for line in result.stdout.splitlines():
        if line.strip() and not line.startswith(FIGURES):
            print(f"{label}: {line}", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{label}: vvp exited with {result.returncode}\n{result.stderr}")
    return parse(label, result.stdout)


def main(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    bench = require(BENCH, "testbench")
    rtl = require(RTL, "RTL")
    netlist = require(NETLIST, "netlist (run make decoder)")
    models = cell_models()
    if netlist.stat().st_mtime < rtl.stat().st_mtime:
        print(f"warning: {netlist} is older than {rtl}", file=sys.stderr)

    runs = [
        simulate("rtl", [bench, rtl], workdir),
        simulate("gate", [bench, netlist, *models], workdir),
    ]
    for name in FIGURES:
        print(f"{name} = {sum(figures[name] for figures in runs)}")


if __name__ == "__main__":
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            main(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="decoder_") as folder:
                main(Path(folder))
    except BenchError as error:
        sys.exit(f"decoder bench: {error}")
