from volbias.bench import run_folder, running
from volbias.measure import emit, noise_pct, read_table

folder = run_folder()
point = {name: float(values[0]) for name, values in read_table(folder / "noise_op.txt", ["iout1", "kickb", "supply"]).items()}
running(point["iout1"], point["kickb"], point["supply"])

spectrum = read_table(folder / "noise.txt", ["frequency", "density"])
emit("noise_pct", noise_pct(spectrum["frequency"].real, spectrum["density"].real, point["iout1"]))
emit("density_1hz_fa", spectrum["density"].real[0] * 1e15)
