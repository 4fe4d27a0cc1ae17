import numpy as np

from volbias.bench import RUNNING, run_folder
from volbias.measure import emit, read_table, settling, window_mean

WINDOW = 0.5e-3

folder = run_folder()
table = read_table(folder / "events.txt", ["time", "iout1"])
time, output = table["time"], table["iout1"]
try:
    ramp, dip, back = (float(value) for value in (folder / "events_times.txt").read_text().split())
except ValueError:
    raise SystemExit("events_times.txt does not hold the ramp, dip and return times")

# start-up, counted from the end of the ramp
before = window_mean(time, output, dip - WINDOW, dip)
if not RUNNING[0] < before < RUNNING[1]:
    raise SystemExit(f"output 1 reads {before:.4g} A before the dip, so the core never started")
first = time <= dip
settle, _, _ = settling(time[first], output[first], tolerance=0.05, window=WINDOW)

# recovery after vdd returns
after = time >= back
restart, final, slope = settling(time[after], output[after], tolerance=0.05, window=WINDOW)

emit("startup_us", max(settle - ramp, 0.0) * 1e6)
emit("before_na", before * 1e9)
emit("final_na", final * 1e9)
emit("recovered_pct", 100 * (final / before - 1))
emit("restart_us", (restart - back) * 1e6 if np.isfinite(restart) else np.inf)
emit("slope_pct_per_ms", slope)
