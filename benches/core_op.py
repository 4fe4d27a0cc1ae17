import os

from volbias.bench import run_folder, running
from volbias.measure import emit, read_table, vds_figures

table = read_table(run_folder() / "core_op.txt", ["core", "kickb", "supply", "m1d", "m2d", "rtop"])
if len(table["core"]) != 1:
    raise SystemExit("core_op.txt does not hold one operating point")
point = {name: float(values[0].real) for name, values in table.items()}
running(point["core"], point["kickb"], point["supply"])

margin, match = vds_figures(point["m1d"], point["m2d"], point["rtop"], float(os.environ["SIGNOFF_TEMP"]))
emit("vds_margin_mv", margin)
emit("vds_match_mv", match)
emit("core_na", point["core"] * 1e9)
