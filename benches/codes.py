import numpy as np

from volbias.bench import HIGHEST_CODE, LOWEST_CODE, RESET_CODE, TARGET, run_folder, running, supply_voltage
from volbias.measure import emit, read_table, spare_ends, steps_pct

CODES = np.arange(LOWEST_CODE, HIGHEST_CODE + 1)

table = read_table(run_folder() / "codes.txt", ["v-sweep", "iout1", "kickb"])
if not np.allclose(table["v-sweep"], CODES):
    raise SystemExit(f"codes.txt does not hold codes {LOWEST_CODE} to {HIGHEST_CODE} in order")

vdd = supply_voltage()
currents = table["iout1"]
for current, kickb in zip(currents, table["kickb"]):
    running(current, kickb, vdd)

steps = steps_pct(currents)
low, high = spare_ends(currents, TARGET)
emit("step_pct", steps.min())
emit("step_pct", steps.max())
emit("spare_codes", min(low, high))
emit("spare_low", low)
emit("spare_high", high)
emit("untrimmed_na", currents[list(CODES).index(RESET_CODE)] * 1e9)
emit("range", currents[-1] / currents[0])
