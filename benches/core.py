import os

from volbias.bench import run_folder, running
from volbias.measure import BOLTZMANN_OVER_Q, emit, read_table, vds_figures

table = read_table(run_folder() / "core.txt", ["supply", "iout1", "kickb", "rtop", "m1d", "m2d", "vcn"])
for k in range(3):
    running(table["iout1"][k], table["kickb"][k], table["supply"][k])
low, high, own = 0, 1, 2
if not (abs(table["supply"][low] - 1.1) < 1e-6 and abs(table["supply"][high] - 1.3) < 1e-6):
    raise SystemExit("core.txt does not start with the 1.1 V and 1.3 V points")

# m1 and m2 must stay saturated with 4 ut + 50 mV, and at matched vds
temp = float(os.environ["SIGNOFF_TEMP"])
margin, match = vds_figures(table["m1d"][own], table["m2d"][own], table["rtop"][own], temp)
emit("vr_ut", table["rtop"][own] / (BOLTZMANN_OVER_Q * (temp + 273.15)))
emit("vds_margin_mv", margin)
emit("vds_match_mv", match)
emit("cascode_supply_mv", abs(table["vcn"][high] - table["vcn"][low]) * 1e3)
