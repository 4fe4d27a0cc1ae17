import numpy as np

from volbias.bench import HIGHEST_CODE, LOWEST_CODE, RESET_CODE, RUNNING, TARGET, corner, run_folder, running
from volbias.macro import deck, nodeset, record
from volbias.measure import emit, spare_ends, steps_pct
from volbias.ngspice import NgspiceError, Session

CODES = np.arange(LOWEST_CODE, HIGHEST_CODE + 1)
OPTIONS = "gminfactor=3"

conditions = corner()
vdd = conditions["vdd"]
supply = f"vdd vdd 0 {vdd}"
with Session(run_folder()) as session:
    # every code in signed order through the bus, each starting from the last one's solution,
    # so the sweep stays on the running state
    # it runs from the top code down, because lines that turn off need a third of the
    # iterations and a third of the gmin stepping of lines that turn on
    def run_sweep(options):
        session.load(deck(conditions, supply, static=True))
        if options:
            session.command(f"option {options}")
        session.command(f"dc vcode {HIGHEST_CODE} {LOWEST_CODE} -1")

    # gmin falls by 3 a step, but the plain Newton attempt that Macro skips is kept, because
    # without it gmin stepping missed the first point of a mismatch sample and the transient
    # operating point that ngspice tried next failed after 3.5 minutes
    # a sweep that fails on the way runs once more with the default steps throughout
    restarted = 0
    try:
        run_sweep(OPTIONS)
    except NgspiceError:
        restarted = 1
        run_sweep("")
    sweep = session.vector("v-sweep").real[::-1]
    currents = -session.vector("vout1#branch").real[::-1]
    kickb = session.vector("xdut.xstartup.kickb").real[::-1]
    if sweep.shape != CODES.shape or not np.allclose(sweep, CODES):
        raise SystemExit(f"the sweep does not hold codes {LOWEST_CODE} to {HIGHEST_CODE} in order")

    # gmin stepping can drop a single code onto the zero-current state of the self-biased core,
    # so such a code is solved again from its running neighbour's solution
    stalled = [k for k in range(CODES.size) if not RUNNING[0] < currents[k] < RUNNING[1]]
    guesses = {}
    for k in stalled:
        neighbours = [j for j in (k + 1, k - 1, k + 2, k - 2) if 0 <= j < CODES.size and j not in stalled]
        if not neighbours:
            raise SystemExit(f"code {CODES[k]} and its neighbours are off the running state")
        guesses[k] = nodeset(session, CODES.size - 1 - neighbours[0])
    for k, guess in guesses.items():
        session.load(deck(conditions, supply, code=CODES[k], nodeset=guess, static=True))
        session.op()
        if session.used_transient_op:
            raise NgspiceError(f"the operating point at code {CODES[k]} fell back to a transient one")
        currents[k] = -session.vector("vout1#branch")[0].real
        kickb[k] = session.vector("xdut.xstartup.kickb")[0].real

for current, level in zip(currents, kickb):
    running(current, level, vdd)

record(run_folder() / "codes.tsv", ("code", "current_a"), zip(CODES, currents))

steps = steps_pct(currents)
low, high = spare_ends(currents, TARGET)
emit("step_pct", steps.min())
emit("step_pct", steps.max())
emit("spare_codes", min(low, high))
emit("spare_low", low)
emit("spare_high", high)
emit("untrimmed_na", currents[list(CODES).index(RESET_CODE)] * 1e9)
emit("range", currents[-1] / currents[0])
emit("solved_again", len(stalled))
emit("restarted", restarted)
