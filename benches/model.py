import math
import re
import sys
from dataclasses import replace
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
CURRENT_STEP = 0.5e-9
CURRENT_TOP = 100e-9
SINKS = {"vout2": 0.3, "vout": 0.6, "vout3": 0.8, "vout4": 1.0}
VOUT_REF = SINKS["vout"]
SUPPLY = (1.1, 1.3, 0.05)
SUPPLY_REF = 1.2
SWEEP_CURRENT = 20e-9
PAIR_GATE = 0.5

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
    if np.any(np.abs(session.vector("vbn").real) > PAIR_GATE):
        raise NgspiceError(f"'{command}' left the pair's servo at its limit, off its running state")
    return values


def unit_error(session, high):
    """The copy units that are on, over range ratio times m1's branch, less one, at each point of the plot."""
    on = session.vector("vcopy0#branch").real + (session.vector("vcopies#branch").real if high else 0)
    return on / (model.range_ratio(high) * session.vector("vx#branch").real) - 1


def simulate_blocks(session, header, design):
    body = BLOCKS.read_text().splitlines()
    length = model.unit_length_um(UNIT, design)
    session.load("\n".join([body[0], header, f".param unit_length={length:.6g}u", *body[1:]]))

    current = np.arange(1, round(CURRENT_TOP / CURRENT_STEP) + 1) * CURRENT_STEP
    rows = {name: [] for name in ("v_r", "gm_pmos", "off_leak", "r_switch")}
    ranged = {name: ([], []) for name in model.RANGED}
    slope, unit = [], []
    for temp in TEMPERATURES:
        session.command(f"option temp={temp}")
        for high in (0, 1):
            session.alter("vrange", high)

            # pair, pmos mirror and bank against m2's branch current
            swept = sweep(session, f"dc iset {CURRENT_STEP} {CURRENT_TOP} {CURRENT_STEP}", "i-sweep")
            if swept.size != current.size or not np.allclose(swept, current, rtol=1e-6):
                raise NgspiceError("the bias sweep does not hold the grid")
            m1_branch = session.vector("vx#branch").real
            first = session.vector("vcopy0#branch").real
            others = session.vector("vcopies#branch").real
            reference = session.vector("vref#branch").real
            if np.any(m1_branch <= 0) or np.any(reference <= 0):
                raise NgspiceError("the mirror or the bank's reference carries no current somewhere on the grid")
            ranged["gate_vbp"][high].append(current - m1_branch)
            ranged["unit"][high].append(unit_error(session, high))
            ranged["gate_vbn"][high].append(first + others - reference)
            ranged["gm_bank"][high].append(np.gradient(np.log(reference), session.vector("vbk").real))
            ranged["sink"][high].append(-session.vector("vout#branch").real / reference - 1)
            sinks = [-session.vector(f"{name}#branch").real / reference - 1 for name in SINKS]
            ranged["sink_vout"][high].append([np.interp(np.log(SWEEP_CURRENT), np.log(current), sink)
                                              for sink in sinks])

            if not high:
                v_r = session.vector("rtop").real
                vbn = session.vector("vbn").real
                vsg = 1.2 - session.vector("vbp").real
                rows["v_r"].append(v_r)
                rows["gm_pmos"].append(np.gradient(np.log(m1_branch), vsg))
                rows["off_leak"].append(others)
                unit.append(-10e-3 / session.vector("vunit#branch").real[0])

                # each of m2's eight units carries an eighth, and sits v_r above m1 run at that eighth
                here = np.interp(np.log(SWEEP_CURRENT), np.log(current), vbn)
                eighth = np.interp(np.log(SWEEP_CURRENT / model.RATIO), np.log(current), vbn)
                slope.append((here - eighth) / np.interp(np.log(SWEEP_CURRENT), np.log(current), v_r))

            # supply, which the copy units and the switch feel
            session.alter("iset", SWEEP_CURRENT)
            supply = sweep(session, f"dc vdd {SUPPLY[0]} {SUPPLY[1]} {SUPPLY[2]}", "v-sweep")
            ranged["unit_vdd"][high].append(unit_error(session, high))
            if not high:
                rows["r_switch"].append(-1e-3 / session.vector("vswitch#branch").real)

        session.alter("vrange", 0)

    unit = dict(zip(TEMPERATURES, unit))
    return model.Blocks(
        temps=TEMPERATURES, current=current, slope=np.array(slope), vout=np.array(list(SINKS.values())),
        vout_ref=VOUT_REF, supply=supply, supply_ref=SUPPLY_REF,
        rho=unit[27] / model.unit_design(UNIT, design),
        tc1=(unit[70] - unit[0]) / (70 * unit[27]),
        **{name: np.array(values) for name, values in rows.items()},
        **{name: np.array([low, high]) for name, (low, high) in ranged.items()},
    )


def transistors(session, conditions):
    """Output 1 of the whole macro at the reset code and both ends, then at the reset code in the
    high range, outputs at vdd / 2."""
    macro = Macro(session, conditions)
    low = {code: macro.read(code) for code in (RESET_CODE, LOWEST_CODE, HIGHEST_CODE)}
    return low, macro.outputs(code=RESET_CODE, range_high=1)[0]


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


def term_pct(blocks, name, *reading, high=False):
    """How much one block term moves output 1, in %: the model with it against the model without."""
    without = replace(blocks, **{name: np.zeros_like(getattr(blocks, name))})
    return 100 * (model.code_output(blocks, *reading, high=high)[0] / model.code_output(without, *reading, high=high)[0] - 1)


def main():
    conditions = corner()
    design = model.string_design()
    own = process_of(conditions["header"])
    processes = set(PROCESSES) | {own}

    with Session(run_folder()) as session:
        blocks = {process: simulate_blocks(session, at_process(conditions["header"], *process), design)
                  for process in processes}
        measured, measured_high = transistors(session, conditions)
        noise = noise_by_block(session, conditions)

    # model against transistors at the corner
    here = blocks[own]
    vdd, temp = conditions["vdd"], conditions["temp"]
    die = model.Die()
    codes = np.arange(LOWEST_CODE, HIGHEST_CODE + 1)
    currents = model.code_output(here, die, codes, temp, vdd, vdd / 2, design)
    untrimmed = currents[RESET_CODE - LOWEST_CODE]
    untrimmed_high = model.code_output(here, die, RESET_CODE, temp, vdd, vdd / 2, design, high=True)[0]
    low, high = spare_ends(currents, model.TARGET)
    steps = steps_pct(currents)
    emit("agreement_pct", 100 * (untrimmed / measured[RESET_CODE] - 1))
    emit("agreement_high_pct", 100 * (untrimmed_high / measured_high - 1))
    emit("model_untrimmed_na", untrimmed * 1e9)
    emit("transistor_untrimmed_na", measured[RESET_CODE] * 1e9)
    emit("model_untrimmed_high_na", untrimmed_high * 1e9)
    emit("transistor_untrimmed_high_na", measured_high * 1e9)
    emit("model_range_ratio", untrimmed_high / untrimmed)
    emit("transistor_range_ratio", measured_high / measured[RESET_CODE])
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

    # the bank's terms at the untrimmed branch current, each range
    reading = (die, RESET_CODE, temp, vdd, vdd / 2, design)
    for suffix, in_high in (("", False), ("_high", True)):
        current = model.branch_current(here, die, RESET_CODE + 32, temp, vdd, design, high=in_high)[0]
        output = model.bank_output(here, die, current, temp, vdd, vdd / 2, high=in_high)
        emit(f"gate_vbp{suffix}_na", here.at("gate_vbp", temp, current, in_high) * 1e9)
        emit(f"gate_vbp{suffix}_pct", term_pct(here, "gate_vbp", *reading, high=in_high))
        emit(f"unit_error{suffix}_pct", 100 * model.unit_error(here, temp, current, vdd, in_high))
        emit(f"gate_vbn{suffix}_na", here.at("gate_vbn", temp, current, in_high) * 1e9)
        emit(f"gate_vbn{suffix}_pct", term_pct(here, "gate_vbn", *reading, high=in_high))
        emit(f"sink_error{suffix}_pct", 100 * here.at("sink", temp, current, in_high))
        emit(f"copy_error{suffix}_pct", 100 * (output / (model.range_ratio(in_high) * current) - 1))
        if not in_high:
            emit("off_leak_na", here.at("off_leak", temp, current) * 1e9)
            emit("off_leak_pct", term_pct(here, "off_leak", *reading))

            # the same at 27 C, where the leakage of a part at the corner's process is budgeted too
            at_27 = model.branch_current(here, die, RESET_CODE + 32, 27, vdd, design)[0]
            emit("off_leak_27c_na", here.at("off_leak", 27, at_27) * 1e9)
            emit("off_leak_27c_pct", term_pct(here, "off_leak", die, RESET_CODE, 27, vdd, vdd / 2, design))

    # production trim over model dies, process drawn between the corners
    print(f"model dies: {DIES} from seed {SEED}; mos process and rhigh sheet each normal with the corners "
          "at three sigma and clipped there; mismatch of m1, m2, the pmos mirror, the five copy units, the "
          "bank's reference and output 1 and every string unit from the kit's mismatch parameters; trimmed "
          "in the low range and read in both", file=sys.stderr)
    dies = model.draw_dies(DIES, design, SEED)
    missed, missed_high = [], []
    for mos, res, die in dies:
        result = model.judge_die(model.interpolate(blocks, mos, res), die, design)
        missed.append(model.causes(result))
        missed_high.append(model.causes_high(result))
    share, counts = model.yield_summary(missed)
    share_high, counts_high = model.yield_summary(missed_high, model.HIGH_CAUSES)

    # mismatch alone at the corner's process, the same dies
    spread = [model.code_output(here, die, RESET_CODE, temp, vdd, vdd / 2, design)[0] for _, _, die in dies]
    emit("untrimmed_sigma_pct", 100 * np.std(spread) / np.mean(spread))
    emit("yield_pct", share)
    for cause, count in counts.items():
        emit(f"failing_{cause}", count)
    emit("yield_high_pct", share_high)
    for cause, count in counts_high.items():
        emit(f"failing_high_{cause}", count)

    # noise of output 1 at the reset code, by block
    emit("noise_pct", noise.pop("total"))
    for block, value in noise.items():
        emit(f"noise_{block}_pct", value)


if __name__ == "__main__":
    main()
