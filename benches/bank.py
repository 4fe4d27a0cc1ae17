from volbias.bench import RANGE_RATIO, TARGET, run_folder
from volbias.measure import emit, mismatch_pct, read_table

NAMES = ["iout1", "iout2", "iout3", "iout4", "vbn", "vcn"]

# a fed bank copies its 20 nA within a few percent, so a reading far off is a broken run
WINDOW = (0.5, 2.0)


def outputs(path, target):
    table = read_table(path, NAMES)
    if len(table["iout1"]) != 1:
        raise ValueError(f"{path.name} holds {len(table['iout1'])} rows, not one operating point")
    currents = [float(table[f"iout{k}"][0].real) for k in range(1, 5)]
    for k, current in enumerate(currents, 1):
        if not WINDOW[0] * target < current < WINDOW[1] * target:
            raise ValueError(f"{path.name}: output {k} reads {current:.4g} A against {target:.4g} A")
    return currents


def figures(low, high):
    """Outputs 2 to 4 against output 1 in both ranges, and the high range's output 1 against five times the low's."""
    result = {"out1_na": low[0] * 1e9, "high_out1_na": high[0] * 1e9}
    for prefix, currents in (("", low), ("high_", high)):
        for k in (2, 3, 4):
            result[f"{prefix}out{k}_pct"] = mismatch_pct(currents[0], currents[k - 1])
    result["high_ratio_pct"] = mismatch_pct(RANGE_RATIO * low[0], high[0])
    return result


if __name__ == "__main__":
    folder = run_folder()
    low = outputs(folder / "bank_low.txt", TARGET)
    high = outputs(folder / "bank_high.txt", RANGE_RATIO * TARGET)
    for name, value in figures(low, high).items():
        emit(name, value)
