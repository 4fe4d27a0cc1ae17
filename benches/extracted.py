import os
import re
import sys
from pathlib import Path

SCHEMATIC = Path("circuits/trim_array.spice")
UNITS = 63
TOLERANCE = 1e-3
JUNCTIONS = ("as", "ad", "ps", "pd")


def statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subcircuit(text, name):
    body, inside = [], False
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not body:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return body


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    if match.group(2) not in scale:
        raise ValueError(f"unknown scale in {text!r}")
    return float(match.group(1)) * scale[match.group(2)]


def devices(body):
    found = []
    for line in body:
        words = line.split()
        parameters = {key.lower(): raw for key, raw in (word.split("=", 1) for word in words if "=" in word)}
        positional = [word for word in words[1:] if "=" not in word]
        if positional:
            found.append((words[0], positional[:-1], positional[-1].lower(), parameters))
    return found


def local(node):
    # the flat extraction names the string's nodes after its instance, xtrim_n5 for n5
    return re.sub(r"^\w+_(n\d+)$", r"\1", node)


def unit_lengths(schematic):
    parameters = {}
    for line in statements(schematic):
        if line.lower().startswith(".param"):
            for key, raw in re.findall(r"(\w+)=([\w.+-]+)", line):
                parameters[key.lower()] = raw
    try:
        step, rbase = value(parameters["step"]), value(parameters["rbase"])
        per_micron, heads = value(parameters["rpermicron"]), value(parameters["rheads"])
    except KeyError as missing:
        raise ValueError(f"{SCHEMATIC} sets no {missing}")
    return {k: (step * rbase * (1 + step) ** (UNITS - k) - heads) / per_micron * 1e-6 for k in range(1, UNITS + 1)}


def check(netlist, schematic):
    found = devices(subcircuit(netlist, "core"))
    transistors = [device for device in found if device[2] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    resistors = [device for device in found if device[2] == "rhigh"]
    if not transistors or not resistors:
        raise ValueError("the extracted core holds no sg13_lv transistors or no rhigh resistors")

    # junction areas and perimeters of every drawn transistor
    # a dummy with drain, gate and source on one net may share its diffusion with a neighbour
    bare = [name for name, nodes, _, parameters in transistors
            if len(set(nodes[:3])) > 1
            and any(key not in parameters or value(parameters[key]) <= 0 for key in JUNCTIONS)]

    # each unit between its own two nodes at its own length
    missing = []
    for k, length in unit_lengths(schematic).items():
        ends = {"vss" if k == 1 else f"n{k - 1}", f"n{k}"}
        if not any({local(node) for node in nodes[:2]} == ends and abs(value(parameters["l"]) / length - 1) < TOLERANCE
                   for _, nodes, _, parameters in resistors):
            missing.append(k)
    return len(transistors), bare, len(resistors), missing


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("SIGNOFF_NETLIST is not set: the bench runs under signoff")
    transistors, bare, resistors, missing = check(Path(netlist).read_text(), SCHEMATIC.read_text())
    for name in bare:
        print(f"no junction areas: {name}", file=sys.stderr)
    for k in missing:
        print(f"unit {k} not found at its length between its nodes", file=sys.stderr)
    print(f"transistors = {transistors}")
    print(f"transistors_without_junctions = {len(bare)}")
    print(f"rhigh_segments = {resistors}")
    print(f"units_off_length = {len(missing)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"extracted: {error}")
