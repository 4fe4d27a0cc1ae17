import numpy as np

from volbias.bench import TARGET, UNTRIMMED, run_folder, running, supply_voltage
from volbias.measure import emit, read_table, spare_codes, steps_pct

table = read_table(run_folder() / "codes.txt", ["v-sweep", "iout1", "kickb"])
if not np.allclose(table["v-sweep"], np.arange(64)):
    raise SystemExit("codes.txt does not hold counts 0 to 63 in order")

vdd = supply_voltage()
currents = table["iout1"]
for current, kickb in zip(currents, table["kickb"]):
    running(current, kickb, vdd)

steps = steps_pct(currents)
emit("step_pct", steps.min())
emit("step_pct", steps.max())
emit("spare_codes", spare_codes(currents, TARGET))
emit("untrimmed_na", currents[UNTRIMMED] * 1e9)
emit("range", currents[-1] / currents[0])
