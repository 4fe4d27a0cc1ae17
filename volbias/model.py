"""Error model of volbias.

    I_out(c, T, VDD) = (1 + e_sink) [A_range A_copy (1 + e_unit) (I - I_gp) + I_off - I_gn]
    I                = V_R(T, I) / R(c, T)
    V_R(T)           = (k T / q) ln(8 a_p) + d_inv + (dVT_1 - dVT_2) / n,  a_p = 1 - I_gp / I
    R(c, T)          = R_base rho (1 + tc1 (T - 27)) (1 + s)^(63 - c) + R_sw(c)

I is m2's branch, the string's current. I_gp is the gate current that the 2/40 fingers on
vbp put into that node, so the pmos diode and every copy of it carry I - I_gp: m1's branch
falls short of m2's, and so does the bank's input. e_unit is the copy units' own error,
I_off the off units' leakage into the bank's vbn (low range only), I_gn the gate current
that the reference and the sinks draw from vbn, and e_sink output 1 against the reference.

The ratios that the design intends (8, a_p = 1, A_copy = 1, A_range = 1 or 5, s and R_base)
are constants. Device behaviour at a process corner (d_inv, n, rho, tc1, R_sw, I_gp, e_unit,
I_off, I_gn, e_sink and the mirrors' gm / I) comes from block simulations, held in Blocks.
A Die adds process and mismatch to them.
"""
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from volbias.bench import RANGE_RATIO
from volbias.measure import drift_pct, spare_ends, steps_pct
from volbias.trim import HIGHEST_CODE, LOWEST_CODE, RESET_CODE, trim

ROOT = Path(__file__).resolve().parent.parent
STRING = ROOT / "circuits" / "trim_array.spice"

BOLTZMANN_OVER_Q = 8.617333262e-5
UNITS = 63
RATIO = 8
A_P = 1.0
A_COPY = 1.0
TARGET = 20e-9
COUNTS = np.arange(LOWEST_CODE, HIGHEST_CODE + 1) + 32

# drawn sizes whose mismatch the dies carry, in um
PAIR_UNIT = (8, 20)
PMOS_FINGER = (2, 40)
PMOS_FINGERS = 2
BANK_FINGER = (1.75, 200)
BANK_FINGERS = 2
HIGH_UNITS = RANGE_RATIO - 1
UNIT_WIDTH = 0.5

# the kit's mismatch parameters: threshold in V um, current factor in um, rhigh sheet in % um,
# rhigh width in um um^0.5; corners are taken as three sigma of the process
NMOS_DVT = 3.9e-3
PMOS_DVT = 2.2e-3
NMOS_BETA = 0.005
PMOS_BETA = 0.0033
RHIGH_SHEET = 5.0
RHIGH_WIDTH = 0.01
RHIGH_NARROWING = 0.04
CORNER_SIGMAS = 3

# binding rows that the model judges
OUTPUT_PCT = 3
STEP_PCT = (0.5, 2)
SPARE = 2
DRIFT_PCT = (-25, 35)
TRIM_CONDITION = (27, 1.2)
SUPPLIES = (1.1, 1.2, 1.3)
SPARE_CONDITIONS = ((0, 1.1), (70, 1.3))
TEMPERATURES = (0, 27, 70)
CAUSES = ("output", "step", "spare", "drift")

# the high range's own limits, read after the low range's trim
HIGH_TARGET = RANGE_RATIO * TARGET
HIGH_OUTPUT_PCT = 3
HIGH_DRIFT_PCT = (-25, 35)
HIGH_CAUSES = ("output", "drift")


class ModelError(ValueError):
    pass


def thermal_voltage(temp_c):
    """UT = k T / q, in V."""
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def string_design(path=STRING):
    """R_base and s of the trim string, with its unit length rule, as the circuit states them."""
    text = Path(path).read_text()
    values = {}
    for name in ("step", "rbase", "rpermicron", "rheads"):
        match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise ModelError(f"{path} gives no {name}")
        values[name] = float(match.group(1))
    return values


def unit_design(k, design):
    """Design value of unit k in ohm, s R_base (1 + s)^(63 - k)."""
    return design["step"] * design["rbase"] * (1 + design["step"]) ** (UNITS - k)


def unit_length_um(k, design):
    return (unit_design(k, design) - design["rheads"]) / design["rpermicron"]


@dataclass(frozen=True)
class Blocks:
    """Device behaviour at one process corner, from the block simulations.

    Arrays run over temps and the bias grid current (m2's branch), vout or supply; those of
    the bank carry the range first, low then high.
    """
    temps: tuple
    current: np.ndarray
    v_r: np.ndarray         # V, m2's source at equal pair currents
    slope: np.ndarray       # n, the pair's slope factor
    gm_pmos: np.ndarray     # 1/V, gm / I of a pmos mirror device
    gate_vbp: np.ndarray    # A, gate current into vbp, by range
    unit: np.ndarray        # the copy units over range ratio times m1's branch, less one, at supply_ref, by range
    off_leak: np.ndarray    # A, the off units' drain current into the bank's vbn, low range
    gate_vbn: np.ndarray    # A, gate current of the reference and sinks from the bank's vbn, by range
    gm_bank: np.ndarray     # 1/V, gm / I of the reference, by range
    sink: np.ndarray        # output 1 over the reference, less one, at vout_ref, by range
    vout: np.ndarray
    sink_vout: np.ndarray   # that sink error against output voltage at 20 nA a unit, by range
    vout_ref: float
    supply: np.ndarray
    unit_vdd: np.ndarray    # the copy units' error against supply at 20 nA a unit, by range
    supply_ref: float
    r_switch: np.ndarray    # ohm, one on switch against supply, which drives its gate
    rho: float              # a string unit at 27 C over its design value
    tc1: float              # 1/K

    def __post_init__(self):
        grids = {"current": self.current, "vout": self.vout, "supply": self.supply}
        for name, grid in grids.items():
            grid = np.asarray(grid, dtype=float)
            if grid.ndim != 1 or grid.size < 2 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
                raise ModelError(f"block grid {name} must rise and hold two or more finite values")
        if list(self.temps) != sorted(set(self.temps)) or not self.temps:
            raise ModelError(f"temperatures {self.temps} must rise")
        for name, grid in GRIDS.items():
            shape = (len(self.temps), len(getattr(self, grid)))
            if name in RANGED:
                shape = (2, *shape)
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise ModelError(f"block result {name} is missing or garbled")
        slope = np.asarray(self.slope, dtype=float)
        if slope.shape != (len(self.temps),) or not np.all((slope > 1) & (slope < 2)):
            raise ModelError(f"slope factor {self.slope} is not a slope factor")
        if not np.all(np.asarray(self.v_r) > 0) or not np.all(np.asarray(self.r_switch) > 0):
            raise ModelError("block results v_r and r_switch must be positive")
        if not (0.5 < self.rho < 2 and math.isfinite(self.tc1)):
            raise ModelError(f"rho {self.rho} or tc1 {self.tc1} is not a sheet factor")

    def at(self, name, temp, grid_value, high=False):
        """One block result at a temperature, linear between the temperatures simulated."""
        if not self.temps[0] <= temp <= self.temps[-1]:
            raise ModelError(f"{temp} C is outside the {self.temps[0]} to {self.temps[-1]} C simulated")
        values = np.asarray(getattr(self, name), dtype=float)
        if name in RANGED:
            values = values[int(bool(high))]
        elif high:
            raise ModelError(f"block result {name} has no high range")
        grid = np.asarray(getattr(self, GRIDS[name]), dtype=float)

        # currents are interpolated on a log scale, the others linearly
        if GRIDS[name] == "current":
            grid, grid_value = np.log(grid), np.log(grid_value)
        rows = np.array([np.interp(grid_value, grid, row) for row in values])
        return _over_temperature(self.temps, rows, temp)

    def slope_at(self, temp):
        return _over_temperature(self.temps, np.asarray(self.slope, dtype=float), temp)


GRIDS = {"v_r": "current", "gm_pmos": "current", "gate_vbp": "current", "unit": "current",
         "off_leak": "current", "gate_vbn": "current", "gm_bank": "current", "sink": "current",
         "sink_vout": "vout", "unit_vdd": "supply", "r_switch": "supply"}
RANGED = {"gate_vbp", "unit", "gate_vbn", "gm_bank", "sink", "sink_vout", "unit_vdd"}


def _over_temperature(temps, rows, temp):
    if len(temps) == 1:
        return rows[0]
    upper = int(np.clip(np.searchsorted(temps, temp), 1, len(temps) - 1))
    share = (temp - temps[upper - 1]) / (temps[upper] - temps[upper - 1])
    return rows[upper - 1] + share * (rows[upper] - rows[upper - 1])


@dataclass(frozen=True)
class Die:
    """Process and mismatch of one die; the default is the corner itself with no mismatch.

    Thresholds in V and current factors as relative errors, each for the device named.
    """
    dvt_m1: float = 0.0
    dvt_m2: float = 0.0
    beta_m1: float = 0.0
    beta_m2: float = 0.0
    # pmos: m2 branch (the diode side), m1 branch, the bank's always-on copy unit
    dvt_pmos: tuple = (0.0, 0.0, 0.0)
    beta_pmos: tuple = (0.0, 0.0, 0.0)
    # the four copy units of the high range
    dvt_high: tuple = (0.0,) * HIGH_UNITS
    beta_high: tuple = (0.0,) * HIGH_UNITS
    # bank: reference, output 1
    dvt_bank: tuple = (0.0, 0.0)
    beta_bank: tuple = (0.0, 0.0)
    # relative error of the base and of units 1 to 63
    string: tuple = field(default_factory=lambda: (0.0,) * (UNITS + 1))


# equations

def d_inv(blocks, temp, current):
    """Inversion-level term: the pair's V_R less its weak-inversion value UT ln 8."""
    return blocks.at("v_r", temp, current) - thermal_voltage(temp) * math.log(RATIO)


def gate_share(blocks, temp, current, high=False):
    """I_gp / I, the share of m2's branch that the gates on vbp supply instead of the diode."""
    return blocks.at("gate_vbp", temp, current, high) / current


def mirror_ratio(blocks, die, temp, current, high=False):
    """a_p, the m1 branch over the m2 branch: 1 - I_gp / I, with the pmos mirror's mismatch."""
    gm = blocks.at("gm_pmos", temp, current)
    mismatch = (1 + die.beta_pmos[1]) / (1 + die.beta_pmos[0]) * np.exp(-gm * (die.dvt_pmos[1] - die.dvt_pmos[0]))
    return A_P * (1 - gate_share(blocks, temp, current, high)) * mismatch


def reference_voltage(blocks, die, temp, current, high=False):
    """V_R(T) = UT ln(8 a_p) + d_inv + (dVT_1 - dVT_2) / n, with the current factors' share in the log."""
    a_p = mirror_ratio(blocks, die, temp, current, high)
    beta = (1 + die.beta_m2) / (1 + die.beta_m1)
    threshold = (die.dvt_m1 - die.dvt_m2) / blocks.slope_at(temp)
    return thermal_voltage(temp) * np.log(RATIO * a_p * beta) + d_inv(blocks, temp, current) + threshold


def string_resistance(die, count, design):
    """R_base (1 + s)^(63 - c) of the design, with the die's unit errors."""
    count = np.atleast_1d(count)
    base = design["rbase"] * (1 + die.string[0])
    units = np.array([unit_design(k, design) * (1 + die.string[k]) for k in range(1, UNITS + 1)])

    # units above the count are in the string, the rest are bypassed
    above = np.cumsum(units[::-1])[::-1]
    remaining = np.append(above, 0.0)
    return base + remaining[count]


def switch_resistance(blocks, count, temp, vdd):
    """R_sw(c), the c switches in series that bypass units 1 to c, gates at vdd."""
    return np.atleast_1d(count) * blocks.at("r_switch", temp, vdd)


def resistance(blocks, die, count, temp, vdd, design):
    """R(c, T) = R_base rho (1 + tc1 (T - 27)) (1 + s)^(63 - c) + R_sw(c)."""
    sheet = blocks.rho * (1 + blocks.tc1 * (temp - 27))
    return sheet * string_resistance(die, count, design) + switch_resistance(blocks, count, temp, vdd)


def range_ratio(high):
    return RANGE_RATIO if high else 1


def unit_mismatch(blocks, die, temp, current, high=False):
    """The copy units that are on against the diode side, from their mismatch alone."""
    gm = blocks.at("gm_pmos", temp, current)
    dvt = (die.dvt_pmos[2], *die.dvt_high) if high else (die.dvt_pmos[2],)
    beta = (die.beta_pmos[2], *die.beta_high) if high else (die.beta_pmos[2],)
    units = sum((1 + b) * np.exp(-gm * d) for d, b in zip(dvt, beta)) / len(dvt)
    return units / ((1 + die.beta_pmos[0]) * np.exp(-gm * die.dvt_pmos[0]))


def unit_error(blocks, temp, current, vdd, high=False):
    """e_unit, the copy units' own error at the supply: their cascodes' headroom follows vdd - vcp."""
    return blocks.at("unit", temp, current, high) + blocks.at("unit_vdd", temp, vdd, high) \
        - blocks.at("unit_vdd", temp, blocks.supply_ref, high)


def reference_current(blocks, die, temp, current, vdd, high=False):
    """I_ref = A_range A_copy (1 + e_unit) (I - I_gp) + I_off - I_gn, the bank reference's current."""
    diode = current * (1 - gate_share(blocks, temp, current, high))
    copy = range_ratio(high) * A_COPY * (1 + unit_error(blocks, temp, current, vdd, high)) * diode
    copy = copy * unit_mismatch(blocks, die, temp, current, high)
    off = 0.0 if high else blocks.at("off_leak", temp, current)
    return copy + off - blocks.at("gate_vbn", temp, current, high)


def sink_ratio(blocks, die, temp, current, vout, high=False):
    """1 + e_sink, output 1 over the reference at its output voltage, with the bank's mismatch."""
    sink = 1 + blocks.at("sink", temp, current, high) + blocks.at("sink_vout", temp, vout, high) \
        - blocks.at("sink_vout", temp, blocks.vout_ref, high)
    gm = blocks.at("gm_bank", temp, current, high)
    mismatch = (1 + die.beta_bank[1]) / (1 + die.beta_bank[0]) * np.exp(-gm * (die.dvt_bank[1] - die.dvt_bank[0]))
    return sink * mismatch


def branch_current(blocks, die, count, temp, vdd, design, high=False, iterations=60, tolerance=1e-9):
    """The m2 branch current, solving I = V_R(T, I) / R(c, T) by fixed-point iteration."""
    r = resistance(blocks, die, count, temp, vdd, design)
    current = np.full(r.shape, TARGET)
    for _ in range(iterations):
        following = reference_voltage(blocks, die, temp, current, high) / r
        if np.all(np.abs(following / current - 1) < tolerance):
            return following
        if not np.all(np.isfinite(following) & (following > 0)):
            raise ModelError(f"branch current {following} is not a current")
        current = following
    raise ModelError(f"branch current did not settle in {iterations} iterations")


def bank_output(blocks, die, current, temp, vdd, vout, high=False):
    """Output 1 of the bank fed by m2's branch current."""
    return sink_ratio(blocks, die, temp, current, vout, high) * reference_current(blocks, die, temp, current, vdd, high)


def output(blocks, die, count, temp, vdd, vout, design, high=False):
    """Output 1 for one count or an array of counts, in the low range or the high."""
    current = branch_current(blocks, die, count, temp, vdd, design, high)
    return bank_output(blocks, die, current, temp, vdd, vout, high)


def code_output(blocks, die, code, temp, vdd, vout, design, high=False):
    return output(blocks, die, np.asarray(code) + 32, temp, vdd, vout, design, high)


# process and mismatch of model dies

def interpolate(corners, mos, res):
    """Blocks of a die between the corners: mos -1 slow, 0 typical, +1 fast; res -1 bcs, +1 wcs.

    corners maps ('ss' | 'tt' | 'ff', 'bcs' | 'typ' | 'wcs') to the Blocks simulated there.
    """
    by_mos = {name[0]: blocks for name, blocks in corners.items()}
    by_res = {name[1]: blocks for name, blocks in corners.items()}
    for name, table, need in (("mos", by_mos, ("ss", "tt", "ff")), ("res", by_res, ("bcs", "typ", "wcs"))):
        missing = [key for key in need if key not in table]
        if missing:
            raise ModelError(f"no block simulation at {name} corner {', '.join(missing)}")

    def between(name, low, typical, high, position):
        a, b, c = (np.asarray(getattr(blocks, name), dtype=float) for blocks in (low, typical, high))
        return b + position * (c - b) if position >= 0 else b + position * (b - a)

    typical = by_mos["tt"]
    mos_fields = ("v_r", "slope", "gm_pmos", "gate_vbp", "unit", "off_leak", "gate_vbn", "gm_bank", "sink",
                  "sink_vout", "unit_vdd", "r_switch")
    changes = {name: between(name, by_mos["ss"], typical, by_mos["ff"], mos) for name in mos_fields}
    for name in ("rho", "tc1"):
        changes[name] = float(between(name, by_res["bcs"], by_res["typ"], by_res["wcs"], res))
    return replace(typical, **changes)


def unit_sigma(length_um):
    """Relative sigma of an rhigh bar from the kit's sheet and width mismatch."""
    width = UNIT_WIDTH - RHIGH_NARROWING
    sheet = RHIGH_SHEET / 100 / math.sqrt(width * length_um)
    narrowing = RHIGH_WIDTH / math.sqrt(length_um) / width
    return math.hypot(sheet, narrowing)


def threshold_sigma(unit, per_area, count=1):
    """Sigma of the mean of count devices of unit (w, l) in um."""
    return per_area / math.sqrt(unit[0] * unit[1] * count)


def draw_dies(count, design, seed):
    """Process (mos, res) and mismatch of count dies from one fixed seed."""
    generator = np.random.default_rng(seed)
    base_length = (design["rbase"] - design["rheads"]) / design["rpermicron"]
    string_sigmas = [unit_sigma(base_length)] + [unit_sigma(unit_length_um(k, design)) for k in range(1, UNITS + 1)]

    dies = []
    for _ in range(count):
        mos, res = np.clip(generator.normal(0, 1 / CORNER_SIGMAS, 2), -1, 1)
        draw = lambda sigma, size=None: generator.normal(0, sigma, size)
        die = Die(
            dvt_m1=draw(threshold_sigma(PAIR_UNIT, NMOS_DVT)),
            dvt_m2=draw(threshold_sigma(PAIR_UNIT, NMOS_DVT, RATIO)),
            beta_m1=draw(threshold_sigma(PAIR_UNIT, NMOS_BETA)),
            beta_m2=draw(threshold_sigma(PAIR_UNIT, NMOS_BETA, RATIO)),
            dvt_pmos=tuple(draw(threshold_sigma(PMOS_FINGER, PMOS_DVT, PMOS_FINGERS), 3)),
            beta_pmos=tuple(draw(threshold_sigma(PMOS_FINGER, PMOS_BETA, PMOS_FINGERS), 3)),
            dvt_bank=tuple(draw(threshold_sigma(BANK_FINGER, NMOS_DVT, BANK_FINGERS), 2)),
            beta_bank=tuple(draw(threshold_sigma(BANK_FINGER, NMOS_BETA, BANK_FINGERS), 2)),
            string=tuple(generator.normal(0, string_sigmas)),
            dvt_high=tuple(draw(threshold_sigma(PMOS_FINGER, PMOS_DVT, PMOS_FINGERS), HIGH_UNITS)),
            beta_high=tuple(draw(threshold_sigma(PMOS_FINGER, PMOS_BETA, PMOS_FINGERS), HIGH_UNITS)),
        )
        dies.append((float(mos), float(res), die))
    return dies


# production trim and the rows on one die

@dataclass(frozen=True)
class DieResult:
    code: int
    output_pct: tuple
    steps_pct: tuple
    spare: tuple
    drift_pct: tuple
    high_output_pct: tuple = None
    high_drift_pct: tuple = None


def readings(blocks, die, code, conditions, design, high=False):
    """Output 1 at one code under each (temp, vdd, vout) of conditions, in one solve a temperature."""
    conditions = np.asarray(conditions, dtype=float)
    values = np.empty(len(conditions))
    for temp in np.unique(conditions[:, 0]):
        chosen = conditions[:, 0] == temp
        codes = np.full(np.count_nonzero(chosen), code)
        values[chosen] = code_output(blocks, die, codes, float(temp), conditions[chosen, 1], conditions[chosen, 2],
                                     design, high)
    return values


def judge_die(blocks, die, design):
    """The production trim at 1.2 V and 27 C from the reset code, then every row the model can judge.

    The high range is read at the code that the low range's trim keeps, as production does.
    """
    temp, vdd = TRIM_CONDITION
    codes = COUNTS - 32
    at_trim = code_output(blocks, die, codes, temp, vdd, vdd / 2, design)
    result = trim(lambda code: at_trim[code - LOWEST_CODE], start=RESET_CODE)

    # outputs held at both ends at 27 C, then the drift's conditions with the trim's own last
    held = [(temp, supply, hold) for supply in SUPPLIES for hold in (0.3, supply - 0.3)]
    drifting = [(temp_c, supply, supply / 2) for temp_c in TEMPERATURES for supply in SUPPLIES
                if (temp_c, supply) != TRIM_CONDITION]
    conditions = held + drifting + [(temp, vdd, vdd / 2)]
    low, high = (readings(blocks, die, result.code, conditions, design, in_high) for in_high in (False, True))
    output_pct = 100 * (low[:len(held)] / TARGET - 1)
    high_output_pct = 100 * (high[:len(held)] / HIGH_TARGET - 1)
    drift = drift_pct(low[len(held):-1], low[-1])
    high_drift = drift_pct(high[len(held):-1], high[-1])

    steps, spares = [steps_pct(at_trim)], []
    for temp_c, supply in SPARE_CONDITIONS:
        currents = code_output(blocks, die, codes, temp_c, supply, supply / 2, design)
        steps.append(steps_pct(currents))
        spares.extend(spare_ends(currents, TARGET))
    steps = np.concatenate(steps)

    return DieResult(result.code, (float(output_pct.min()), float(output_pct.max())),
                     (float(steps.min()), float(steps.max())), (min(spares), max(spares)),
                     (float(drift.min()), float(drift.max())),
                     (float(high_output_pct.min()), float(high_output_pct.max())),
                     (float(high_drift.min()), float(high_drift.max())))


def causes(result):
    """The rows that one die misses in the low range."""
    missed = []
    if max(abs(result.output_pct[0]), abs(result.output_pct[1])) > OUTPUT_PCT:
        missed.append("output")
    if result.steps_pct[0] < STEP_PCT[0] or result.steps_pct[1] > STEP_PCT[1]:
        missed.append("step")
    if result.spare[0] < SPARE:
        missed.append("spare")
    if result.drift_pct[0] < DRIFT_PCT[0] or result.drift_pct[1] > DRIFT_PCT[1]:
        missed.append("drift")
    return missed


def causes_high(result):
    """The high range's own limits that one die misses."""
    if result.high_output_pct is None or result.high_drift_pct is None:
        raise ModelError("the die was not read in the high range")
    missed = []
    if max(abs(result.high_output_pct[0]), abs(result.high_output_pct[1])) > HIGH_OUTPUT_PCT:
        missed.append("output")
    if result.high_drift_pct[0] < HIGH_DRIFT_PCT[0] or result.high_drift_pct[1] > HIGH_DRIFT_PCT[1]:
        missed.append("drift")
    return missed


def yield_summary(missed_rows, rows=CAUSES):
    """Share of dies that miss none of rows, in %, and the number of dies that miss each."""
    if not missed_rows:
        raise ModelError("no dies to count")
    unknown = {row for missed in missed_rows for row in missed} - set(rows)
    if unknown:
        raise ModelError(f"unknown rows {sorted(unknown)}")
    passed = sum(1 for missed in missed_rows if not missed)
    counts = {row: sum(1 for missed in missed_rows if row in missed) for row in rows}
    return 100 * passed / len(missed_rows), counts
