import numpy as np

from volbias.bench import running, supply_voltage, run_folder
from volbias.measure import emit, read_table, steps_pct

table = read_table(run_folder() / "core_codes.txt", ["v-sweep", "core", "kickb"])
if not np.allclose(table["v-sweep"], np.arange(64)):
    raise SystemExit("core_codes.txt does not hold counts 0 to 63 in order")

vdd = supply_voltage()
currents = table["core"]
for current, kickb in zip(currents, table["kickb"]):
    running(current, kickb, vdd)

steps = steps_pct(currents)
emit("step_pct", steps.min())
emit("step_pct", steps.max())
emit("range", currents[-1] / currents[0])
emit("count32_na", currents[32] * 1e9)
