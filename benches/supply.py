from volbias.bench import TARGET, run_folder
from volbias.measure import emit, read_table, supply_current, window_mean

# idle: start-up over and the decoder's inner nodes settled
START, STOP = 1.5e-3, 2e-3

names = ["idd", "iss", "iout1", "iout2", "iout3", "iout4"]
table = read_table(run_folder() / "supply.txt", ["time"] + names)
mean = {name: window_mean(table["time"], table[name], START, STOP) for name in names}

outputs = [mean[f"iout{k}"] for k in range(1, 5)]
idd = supply_current(mean["idd"], mean["iss"], outputs)

# the deck's code must still be the trimmed one, within about a step of target
if abs(outputs[0] / TARGET - 1) > 0.02:
    raise SystemExit(f"output 1 reads {outputs[0]:.4g} A, so the deck's code is not the one the trim keeps")

emit("idd_na", idd * 1e9)
emit("iss_na", mean["iss"] * 1e9)
emit("outputs_na", sum(outputs) * 1e9)
for k, output in enumerate(outputs, 1):
    emit(f"iout{k}_na", output * 1e9)
