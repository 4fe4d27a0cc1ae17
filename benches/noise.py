from volbias.bench import operating_point, run_folder
from volbias.measure import emit, noise_pct, read_table

folder = run_folder()
point = operating_point(folder / "noise_op.txt")

spectrum = read_table(folder / "noise.txt", ["frequency", "density"])
emit("noise_pct", noise_pct(spectrum["frequency"].real, spectrum["density"].real, point["iout1"]))
emit("density_1hz_fa", spectrum["density"].real[0] * 1e15)
