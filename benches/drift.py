from volbias.bench import corner, run_folder
from volbias.macro import production_trim, record
from volbias.measure import drift_pct, emit
from volbias.ngspice import Session

TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.1, 1.2, 1.3)
REFERENCE = (27, 1.2)
FIGURES = {0: "drift_pct", 1: "high_drift_pct"}

# one trim walk in the low range, then every condition in both ranges
with Session(run_folder()) as session:
    macro, result = production_trim(session, corner())
    readings = {}
    for range_high in (0, 1):
        macro.set(range_high=range_high)
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                readings[range_high, temp, vdd] = macro.outputs(temp=temp, vdd=vdd, hold=vdd / 2)[0]

for range_high, name in ((0, "drift.tsv"), (1, "drift_high.tsv")):
    rows = [(temp, vdd, current) for (state, temp, vdd), current in sorted(readings.items()) if state == range_high]
    record(run_folder() / name, ("temp_c", "vdd_v", "current_a"), rows)

for range_high, figure in FIGURES.items():
    reference = readings[(range_high, *REFERENCE)]
    others = [current for (state, temp, vdd), current in readings.items()
              if state == range_high and (temp, vdd) != REFERENCE]
    for value in drift_pct(others, reference):
        emit(figure, value)
emit("code", result.code)
