import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from volbias.measure import emit

ROOT = Path.cwd()
DESIGN = "ihp-sg13g2/trim_decoder/base"
RESULTS = ROOT / "build/flow/results" / DESIGN
LOGS = ROOT / "build/flow/logs" / DESIGN
REPORTS = ROOT / "build/flow/reports" / DESIGN
SDC = ROOT / "flow/trim_decoder.sdc"
RTL = ROOT / "rtl/trim_decoder.sv"
CORNERS = ("slow", "fast")
TIME_LIMIT_S = 300

LIBERTY = re.compile(r"^read_liberty -corner (\w+) (\S+)\s*$", re.M)
PATH_TYPE = re.compile(r"^\s*Path Type: (\w+)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

TIMING_SCRIPT = """\
{liberty}
read_db {database}
read_sdc {sdc}
read_spef {spef}
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
"""


class FlowError(Exception):
    pass


def read_text(path, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {what} {path}: {error.strerror}") from None
    if not text.strip():
        raise FlowError(f"{what} {path} is empty")
    return text


def read_text_or_empty(path):
    # the router writes its violation report empty when it has none to list
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read router report {path}: {error.strerror}") from None


def flow_corners(log):
    corners = {}
    for corner, liberty in LIBERTY.findall(log):
        corners.setdefault(corner, []).append(liberty)
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FlowError(f"the flow loaded no Liberty for corner {', '.join(missing)}")
    return {corner: corners[corner] for corner in CORNERS}


def parse_slacks(text, label):
    slacks = {}
    path_type = None
    for line in text.splitlines():
        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue
        match = SLACK.match(line)
        if not match:
            continue
        if path_type not in ("max", "min"):
            raise FlowError(f"{label}: slack line with no path type before it: {line.strip()!r}")
        if path_type in slacks:
            raise FlowError(f"{label}: two {path_type} paths")
        try:
            value = float(match.group(1))
        except ValueError:
            raise FlowError(f"{label}: cannot read the slack in {line.strip()!r}") from None
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{label}: slack {value} is marked {match.group(2)}")
        slacks[path_type] = value
        path_type = None
    missing = [kind for kind in ("max", "min") if kind not in slacks]
    if missing:
        raise FlowError(f"{label}: no {' or '.join(missing)} path in the timing report")
    return slacks


def worst(slacks_by_corner, kind):
    missing = [corner for corner in CORNERS if corner not in slacks_by_corner]
    if missing:
        raise FlowError(f"no timing for corner {', '.join(missing)}")
    return min(slacks_by_corner[corner][kind] for corner in CORNERS)


def parse_route(log, drc_report):
    counts = []
    for line in log.splitlines():
        if "Number of violations" in line:
            match = ROUTE_COUNT.match(line)
            if not match:
                raise FlowError(f"cannot read the router's count in {line.strip()!r}")
            counts.append(match.group(1))
    if not counts or ROUTE_DONE not in log:
        raise FlowError("the detailed route log has no finished route")
    if log.rindex(ROUTE_DONE) < log.rindex("Number of violations"):
        raise FlowError("the detailed route log ends before the route is complete")
    final = int(counts[-1])
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if listed != final:
        raise FlowError(f"the router counted {final} violations and its report lists {listed}")
    return final


def time_corner(corner, libraries, workdir):
    database = RESULTS / "6_final.odb"
    spef = RESULTS / "6_final.spef"
    for path in (database, spef, SDC, *map(Path, libraries)):
        if not path.is_file():
            raise FlowError(f"{path} not found (run make flow)")
    script = workdir / f"flow_{corner}.tcl"
    report = workdir / f"flow_{corner}.rpt"
    liberty = "\n".join(f"read_liberty {path}" for path in libraries)
    script.write_text(TIMING_SCRIPT.format(liberty=liberty, database=database, sdc=SDC, spef=spef))
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{corner}: openroad took over {TIME_LIMIT_S} s") from None
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{corner}: openroad exited with {result.returncode}, see {report}")
    return parse_slacks(read_text(report, "timing report"), corner)


def main(workdir):
    if shutil.which("openroad") is None:
        raise FlowError("openroad is not on PATH")
    database = RESULTS / "6_final.odb"
    if not database.is_file():
        raise FlowError(f"{database} not found (run make flow)")
    if not RTL.is_file():
        raise FlowError(f"{RTL} not found")
    if database.stat().st_mtime < RTL.stat().st_mtime:
        raise FlowError(f"{database} is older than {RTL} (run make flow)")

    # each corner alone, with the Liberty that the flow itself loaded for it
    corners = flow_corners(read_text(LOGS / "6_report.log", "final report log"))
    slacks = {corner: time_corner(corner, libraries, workdir) for corner, libraries in corners.items()}
    violations = parse_route(read_text(LOGS / "5_2_route.log", "detailed route log"),
                             read_text_or_empty(REPORTS / "5_route_drc.rpt"))

    for corner, values in slacks.items():
        print(f"{corner}: setup {values['max']} ns, hold {values['min']} ns", file=sys.stderr)
    setup = worst(slacks, "max")
    # the lines end at the virtual clock with no capturing register, so hold is
    # only the output delay's own check and positive by construction
    hold = worst(slacks, "min")

    emit("setup_slack_ns", setup)
    emit("hold_slack_ns", hold)
    emit("route_violations", violations)


if __name__ == "__main__":
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow/timing"
        folder.mkdir(parents=True, exist_ok=True)
        main(folder)
    except FlowError as error:
        sys.exit(f"flow bench: {error}")
