import numpy as np

from volbias.bench import HIGHEST_CODE, LOWEST_CODE, RESET_CODE, TARGET, corner, run_folder, running
from volbias.macro import deck
from volbias.measure import emit, spare_ends, steps_pct
from volbias.ngspice import Session

CODES = np.arange(LOWEST_CODE, HIGHEST_CODE + 1)

conditions = corner()
vdd = conditions["vdd"]
with Session(run_folder()) as session:
    # every code in signed order through the bus, each starting from the last one's solution,
    # so the sweep stays on the running state
    # it runs from the top code down, because lines that turn off need a third of the
    # iterations and a third of the gmin stepping of lines that turn on
    session.load(deck(conditions, f"vdd vdd 0 {vdd}", static=True))
    session.command(f"dc vcode {HIGHEST_CODE} {LOWEST_CODE} -1")
    sweep = session.vector("v-sweep").real[::-1]
    currents = -session.vector("vout1#branch").real[::-1]
    kickb = session.vector("xdut.xstartup.kickb").real[::-1]

if sweep.shape != CODES.shape or not np.allclose(sweep, CODES):
    raise SystemExit(f"the sweep does not hold codes {LOWEST_CODE} to {HIGHEST_CODE} in order")
for current, level in zip(currents, kickb):
    running(current, level, vdd)

steps = steps_pct(currents)
low, high = spare_ends(currents, TARGET)
emit("step_pct", steps.min())
emit("step_pct", steps.max())
emit("spare_codes", min(low, high))
emit("spare_low", low)
emit("spare_high", high)
emit("untrimmed_na", currents[list(CODES).index(RESET_CODE)] * 1e9)
emit("range", currents[-1] / currents[0])
