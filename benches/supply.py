from volbias.bench import RANGE_RATIO, TARGET, run_folder
from volbias.measure import emit, read_table, supply_current, window_mean

# idle: start-up over and the decoder's inner nodes settled
START, STOP = 1.5e-3, 2e-3
NAMES = ["idd", "iss", "iout1", "iout2", "iout3", "iout4"]


def idle(path, target):
    table = read_table(path, ["time"] + NAMES)
    mean = {name: window_mean(table["time"], table[name], START, STOP) for name in NAMES}
    outputs = [mean[f"iout{k}"] for k in range(1, 5)]

    # the deck's code must still be the trimmed one, within about a step of target
    if abs(outputs[0] / target - 1) > 0.02:
        raise SystemExit(f"{path.name}: output 1 reads {outputs[0]:.4g} A against {target:.4g} A, "
                         "so the deck's code is not the one the trim keeps")
    return supply_current(mean["idd"], mean["iss"], outputs), mean["iss"], outputs


for prefix, name, target in (("", "supply.txt", TARGET), ("high_", "supply_high.txt", RANGE_RATIO * TARGET)):
    idd, iss, outputs = idle(run_folder() / name, target)
    emit(f"{prefix}idd_na", idd * 1e9)
    emit(f"{prefix}iss_na", iss * 1e9)
    emit(f"{prefix}outputs_na", sum(outputs) * 1e9)
    for k, output in enumerate(outputs, 1):
        emit(f"{prefix}iout{k}_na", output * 1e9)
