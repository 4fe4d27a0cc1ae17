import numpy as np

from volbias.bench import run_folder, running
from volbias.measure import emit, read_table

folder = run_folder()
point = {name: float(values[0]) for name, values in read_table(folder / "stability_op.txt", ["iout1", "kickb", "supply"]).items()}
running(point["iout1"], point["kickb"], point["supply"])

# a loop near instability shows as a rise of the closed-loop response above its low-frequency value
table = read_table(folder / "stability.txt", ["frequency", "drain", "gate", "output"])
for name in ("drain", "gate", "output"):
    response = np.abs(table[name])
    if response[0] <= 0:
        raise SystemExit(f"no low-frequency response at the {name}")
    emit("peaking_db", 20 * np.log10(response.max() / response[0]))
