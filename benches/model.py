import math
import re
import sys
from pathlib import Path

import numpy as np

from volbias import model
from volbias.bench import HIGHEST_CODE, LOWEST_CODE, RESET_CODE, corner, run_folder
from volbias.macro import Macro, deck
from volbias.measure import emit, noise_pct, spare_ends, steps_pct
from volbias.ngspice import NgspiceError, Session

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model.sp"
DIES = 1000
SEED = 20261222
TEMPERATURES = (0, 27, 70)
UNIT = 32

# bias grids of the block decks
CURRENT_STEP = 0.25e-9
CURRENT_TOP = 100e-9
VOUT = (0.3, 1.0, 0.05)
GATE = (1.0, 1.4, 0.05)
VOUT_REF = 0.6
SWEEP_CURRENT = 20e-9

MOS_CORNERS = {"mos_tt": "tt", "mos_ss": "ss", "mos_ff": "ff"}
RES_CORNERS = {"res_typ": "typ", "res_bcs": "bcs", "res_wcs": "wcs"}
PROCESSES = (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"))
LIBRARY = re.compile(r"^(\.lib\s+\S*corner(MOSlv|MOShv|RES)\.lib\s+)(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def process_of(header):
    """The (mos, res) corner that a header loads."""
    found = {}
    for match in LIBRARY.finditer(header):
        kind = "res" if match.group(2).upper() == "RES" else "mos"
        table = RES_CORNERS if kind == "res" else MOS_CORNERS
        if match.group(3) not in table:
            raise SystemExit(f"the header loads {match.group(3)}, which the model does not know")
        found.setdefault(kind, set()).add(table[match.group(3)])
    if set(found) != {"mos", "res"} or any(len(names) != 1 for names in found.values()):
        raise SystemExit(f"the header loads no single mos and res corner: {found}")
    return found["mos"].pop(), found["res"].pop()


def at_process(header, mos, res):
    """The header with its mos and res corners replaced, every other line kept."""
    mos_name = {value: key for key, value in MOS_CORNERS.items()}[mos]
    res_name = {value: key for key, value in RES_CORNERS.items()}[res]
    return LIBRARY.sub(lambda match: match.group(1) + (res_name if match.group(2).upper() == "RES" else mos_name),
                       header)


def sweep(session, command, name):
    session.command(command)
    values = session.vector(name).real
    if values.size < 2:
        raise NgspiceError(f"'{command}' gave {values.size} points of {name}")
    return values


def simulate_blocks(session, header, design):
    body = BLOCKS.read_text().splitlines()
    length = model.unit_length_um(UNIT, design)
    session.load("\n".join([body[0], header, f".param unit_length={length:.6g}u", *body[1:]]))

    current = np.arange(1, round(CURRENT_TOP / CURRENT_STEP) + 1) * CURRENT_STEP
    rows = {name: [] for name in ("v_r", "gm_pmos", "gm_bank", "copy", "copy_vout", "r_switch")}
    slope, unit = [], []
    for temp in TEMPERATURES:
        session.command(f"option temp={temp}")

        # pair, mirror device and bank against the bias current
        swept = sweep(session, f"dc iset {CURRENT_STEP} {CURRENT_TOP} {CURRENT_STEP}", "i-sweep")
        if swept.size != current.size or not np.allclose(swept, current, rtol=1e-6):
            raise NgspiceError("the bias sweep does not hold the grid")
        v_r = session.vector("rtop").real
        vbn = session.vector("vbn").real
        vsg = 1.2 - session.vector("pg").real
        vbk = session.vector("vbk").real
        rows["v_r"].append(v_r)
        rows["gm_pmos"].append(np.gradient(np.log(current), vsg))
        rows["gm_bank"].append(np.gradient(np.log(current), vbk))
        rows["copy"].append(-session.vector("vout#branch").real / current - 1)
        unit.append(-10e-3 / session.vector("vunit#branch").real[0])

        # each of m2's eight units carries an eighth, and sits v_r above m1 run at that eighth
        here = np.interp(np.log(SWEEP_CURRENT), np.log(current), vbn)
        eighth = np.interp(np.log(SWEEP_CURRENT / model.RATIO), np.log(current), vbn)
        slope.append((here - eighth) / np.interp(np.log(SWEEP_CURRENT), np.log(current), v_r))

        session.alter("iset", SWEEP_CURRENT)
        vout = sweep(session, f"dc vout {VOUT[0]} {VOUT[1]} {VOUT[2]}", "v-sweep")
        rows["copy_vout"].append(-session.vector("vout#branch").real / SWEEP_CURRENT - 1)
        gate = sweep(session, f"dc vgate {GATE[0]} {GATE[1]} {GATE[2]}", "v-sweep")
        rows["r_switch"].append(-1e-3 / session.vector("vswitch#branch").real)

    unit = dict(zip(TEMPERATURES, unit))
    return model.Blocks(
        temps=TEMPERATURES, current=current, slope=np.array(slope), vout=vout, vout_ref=VOUT_REF, gate=gate,
        rho=unit[27] / model.unit_design(UNIT, design),
        tc1=(unit[70] - unit[0]) / (70 * unit[27]),
        **{name: np.array(values) for name, values in rows.items()},
    )


def transistors(session, conditions):
    """Output 1 of the whole macro at the reset code and both ends, outputs at vdd / 2."""
    macro = Macro(session, conditions)
    return {code: macro.read(code) for code in (RESET_CODE, LOWEST_CODE, HIGHEST_CODE)}


# noise by block, from the whole macro's .noise and each device's share
BLOCK_OF_CORE_DEVICE = (
    ("pair", lambda model_name, nodes, width, length: model_name == "sg13_lv_nmos" and nodes[1] == "vbn"
        and math.isclose(width, 8e-6, rel_tol=1e-3) and math.isclose(length, 20e-6, rel_tol=1e-3)),
    ("mirror", lambda model_name, nodes, width, length: model_name == "sg13_lv_pmos"
        and ({nodes[0], nodes[2]} & {"pa", "pb"})),
    ("string", lambda model_name, nodes, width, length: model_name == "rhigh"
        or (model_name == "sg13_lv_nmos" and math.isclose(length, 0.13e-6, rel_tol=1e-3))),
)
NOISE_BLOCKS = ("pair", "mirror", "string", "bank", "other")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"cannot read the size {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def core_devices(netlist):
    """Name, model, nodes and size of each device in the netlist's core subcircuit."""
    text = re.sub(r"\n\+", " ", netlist)
    body = re.search(r"^\.subckt\s+core\b.*?$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise SystemExit("the netlist defines no core")
    devices = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0][0].isalpha():
            continue

        # primitives, such as the extraction's ties of floating nets, count as other devices
        if words[0][0] not in "xX":
            devices[words[0].lower()] = (words[0][0].lower(), words[1:3], 0.0, 0.0)
            continue
        plain = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices[words[0].lower()] = (plain[-1], plain[:-1], number(sizes.get("w", "0")), number(sizes.get("l", "0")))
    return devices


def noise_block(instance, devices):
    if instance.startswith("xdut.xbank."):
        return "bank"
    if instance.startswith("xdut.xcore.xtrim."):
        return "string"
    if instance.startswith("xdut.xcore."):
        name = instance.split(".")[2]
        if name not in devices:
            raise SystemExit(f"noise names {instance}, which the core does not hold")
        for block, test in BLOCK_OF_CORE_DEVICE:
            if test(*devices[name]):
                return block
    return "other"


def device_totals(names):
    """Noise vectors of whole devices; each source inside a device extends its name."""
    names = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    return sorted(name for name in names
                  if not any(name[:cut] in names for cut in range(len(name)) if name[cut] in "_ "))


def noise_by_block(session, conditions):
    vdd = conditions["vdd"]
    session.load(deck(conditions, f"vdd vdd 0 dc {vdd} ac 0\nhsense sense 0 vout1 1"))
    session.op()
    current = -session.vector("i(vout1)")[0]
    session.command("noise v(sense) vdd dec 20 0.5 20k 1")

    # noise leaves the integrated plot current, and the spectra sit in the one before it
    integrated = re.fullmatch(r"noise(\d+)", session.plot())
    if not integrated:
        raise SystemExit(f"noise left plot {session.plot()} current")
    session.command(f"setplot noise{int(integrated.group(1)) - 1}")
    frequency = session.vector("frequency").real
    total = session.vector("onoise_spectrum").real

    devices = core_devices(conditions["netlist"])
    power = {block: np.zeros_like(frequency) for block in NOISE_BLOCKS}
    for name in device_totals(session.names()):
        # compiled models' devices are named n.<instance path>.<inner device>
        instance = re.fullmatch(r"onoise_(?:[a-z]\.)?([\w.]+)", name)
        if not instance:
            raise SystemExit(f"cannot read the device of noise vector {name!r}")
        power[noise_block(instance.group(1), devices)] += session.vector(name).real ** 2
    share = sum(power.values())
    if not np.allclose(share, total**2, rtol=0.02, atol=0):
        raise SystemExit("the devices' noise does not add up to the output's")
    return {block: noise_pct(frequency, np.sqrt(values), current) if np.any(values > 0) else 0.0
            for block, values in power.items()} | {"total": noise_pct(frequency, total, current)}


def main():
    conditions = corner()
    design = model.string_design()
    own = process_of(conditions["header"])
    processes = set(PROCESSES) | {own}

    with Session(run_folder()) as session:
        blocks = {process: simulate_blocks(session, at_process(conditions["header"], *process), design)
                  for process in processes}
        measured = transistors(session, conditions)
        noise = noise_by_block(session, conditions)

    # model against transistors at the corner
    here = blocks[own]
    vdd, temp = conditions["vdd"], conditions["temp"]
    die = model.Die()
    codes = np.arange(LOWEST_CODE, HIGHEST_CODE + 1)
    currents = model.code_output(here, die, codes, temp, vdd, vdd / 2, design)
    untrimmed = currents[RESET_CODE - LOWEST_CODE]
    low, high = spare_ends(currents, model.TARGET)
    steps = steps_pct(currents)
    emit("agreement_pct", 100 * (untrimmed / measured[RESET_CODE] - 1))
    emit("model_untrimmed_na", untrimmed * 1e9)
    emit("transistor_untrimmed_na", measured[RESET_CODE] * 1e9)
    emit("model_range", currents[-1] / currents[0])
    emit("transistor_range", measured[HIGHEST_CODE] / measured[LOWEST_CODE])
    emit("model_spare_low", low)
    emit("model_spare_high", high)
    emit("model_step_min_pct", steps.min())
    emit("model_step_max_pct", steps.max())
    emit("d_inv_mv", model.d_inv(here, temp, untrimmed) * 1e3)
    emit("slope_factor", here.slope_at(temp))
    emit("rho", here.rho)
    emit("tc1_ppm", here.tc1 * 1e6)
    emit("r_switch_ohm", here.at("r_switch", temp, vdd))
    emit("copy_error_pct", 100 * (model.copy_ratio(here, die, temp, untrimmed, vdd / 2) - 1))

    # production trim over model dies, process drawn between the corners
    print(f"model dies: {DIES} from seed {SEED}; mos process and rhigh sheet each normal with the corners "
          "at three sigma and clipped there; mismatch of m1, m2, the pmos mirror and its copy, the bank's "
          "reference and output 1 and every string unit from the kit's mismatch parameters", file=sys.stderr)
    dies = model.draw_dies(DIES, design, SEED)
    missed = []
    for mos, res, die in dies:
        missed.append(model.causes(model.judge_die(model.interpolate(blocks, mos, res), die, design)))
    share, counts = model.yield_summary(missed)

    # mismatch alone at the corner's process, the same dies
    spread = [model.code_output(here, die, RESET_CODE, temp, vdd, vdd / 2, design)[0] for _, _, die in dies]
    emit("untrimmed_sigma_pct", 100 * np.std(spread) / np.mean(spread))
    emit("yield_pct", share)
    for cause, count in counts.items():
        emit(f"failing_{cause}", count)

    # noise of output 1 at the reset code, by block
    emit("noise_pct", noise.pop("total"))
    for block, value in noise.items():
        emit(f"noise_{block}_pct", value)


if __name__ == "__main__":
    main()
