from volbias.bench import operating_point, run_folder
from volbias.measure import emit, mismatch_pct

point = operating_point(run_folder() / "mismatch.txt", ["iout2", "iout3", "iout4"])
for k in (2, 3, 4):
    emit(f"out{k}_pct", mismatch_pct(point["iout1"], point[f"iout{k}"]))
