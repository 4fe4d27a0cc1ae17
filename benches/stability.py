import numpy as np

from volbias.bench import operating_point, run_folder
from volbias.measure import emit, read_table

folder = run_folder()
operating_point(folder / "stability_op.txt")

# a loop near instability shows as a rise of the closed-loop response above its low-frequency value
table = read_table(folder / "stability.txt", ["frequency", "drain", "gate", "output"])
for name in ("drain", "gate", "output"):
    response = np.abs(table[name])
    if response[0] <= 0:
        raise SystemExit(f"no low-frequency response at the {name}")
    emit("peaking_db", 20 * np.log10(response.max() / response[0]))
