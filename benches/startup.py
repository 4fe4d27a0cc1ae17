import sys

import numpy as np

from volbias.bench import RANGE_RATIO, RUNNING, run_folder
from volbias.measure import emit, read_table, settling, window_mean

WINDOW = 0.5e-3
RANGES = {"low": 1, "high": RANGE_RATIO}

arguments = sys.argv[1:] or ["low"]
if len(arguments) != 1 or arguments[0] not in RANGES:
    raise SystemExit(f"usage: python3 -m benches.startup [{' | '.join(RANGES)}]")
scale = RANGES[arguments[0]]

table = read_table(run_folder() / "startup.txt", ["time", "iout1", "sense", "inject_vbp", "inject_x"])
time = table["time"]

settle, final, slope = settling(time, table["iout1"], tolerance=0.05, window=WINDOW)
if not RUNNING[0] * scale < final < RUNNING[1] * scale:
    raise SystemExit(f"output 1 ends at {final:.4g} A, so the core never reached its running state")

# every dc path through the start-up circuit, once running
quiet = sum(np.abs(table[name]) for name in ("sense", "inject_vbp", "inject_x"))
idle = window_mean(time, quiet, time[-1] - WINDOW, time[-1])

emit("settle_us", settle * 1e6 if np.isfinite(settle) else time[-1] * 1e6)
emit("final_na", final * 1e9)
emit("slope_pct_per_ms", slope)
emit("startup_current_na", idle * 1e9)
