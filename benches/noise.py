from volbias.bench import RUNNING, operating_point, run_folder, supply_voltage
from volbias.measure import emit, noise_pct, output_voltage_pct, read_table

folder = run_folder()
point = operating_point(folder / "noise_op.txt")

spectrum = read_table(folder / "noise.txt", ["frequency", "density"])
emit("noise_pct", noise_pct(spectrum["frequency"].real, spectrum["density"].real, point["iout1"]))
emit("density_1hz_fa", spectrum["density"].real[0] * 1e15)

sweep = read_table(folder / "output.txt", ["v-sweep", "iout1"])
if not all(RUNNING[0] < current < RUNNING[1] for current in sweep["iout1"].real):
    raise SystemExit("the output sweep left the running state")
emit("output_voltage_pct", output_voltage_pct(sweep["v-sweep"].real, sweep["iout1"].real, supply_voltage()))
