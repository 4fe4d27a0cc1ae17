from volbias.bench import run_folder, running
from volbias.measure import emit, mismatch_pct, read_table

names = ["iout1", "iout2", "iout3", "iout4", "kickb", "supply"]
table = {name: float(values[0]) for name, values in read_table(run_folder() / "mismatch.txt", names).items()}
running(table["iout1"], table["kickb"], table["supply"])

for k in (2, 3, 4):
    emit(f"out{k}_pct", mismatch_pct(table["iout1"], table[f"iout{k}"]))
