import os

from volbias.bench import run_folder, running
from volbias.measure import emit, read_table

BOLTZMANN_OVER_Q = 8.617333e-5

table = read_table(run_folder() / "core.txt", ["supply", "iout1", "kickb", "rtop", "m1d", "m2d", "vcn"])
for k in range(3):
    running(table["iout1"][k], table["kickb"][k], table["supply"][k])
low, high, own = 0, 1, 2
if not (abs(table["supply"][low] - 1.1) < 1e-6 and abs(table["supply"][high] - 1.3) < 1e-6):
    raise SystemExit("core.txt does not start with the 1.1 V and 1.3 V points")

thermal = BOLTZMANN_OVER_Q * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
m1 = table["m1d"][own]
m2 = table["m2d"][own] - table["rtop"][own]

# m1 and m2 must stay saturated with 4 ut + 50 mV, and at matched vds
emit("vr_ut", table["rtop"][own] / thermal)
emit("vds_margin_mv", (min(m1, m2) - 4 * thermal - 0.05) * 1e3)
emit("vds_match_mv", abs(m1 - m2) * 1e3)
emit("cascode_supply_mv", abs(table["vcn"][high] - table["vcn"][low]) * 1e3)
