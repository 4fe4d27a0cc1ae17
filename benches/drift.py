from volbias.bench import corner, run_folder
from volbias.macro import production_trim, record
from volbias.measure import drift_pct, emit
from volbias.ngspice import Session

TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.1, 1.2, 1.3)
REFERENCE = (27, 1.2)

with Session(run_folder()) as session:
    macro, result = production_trim(session, corner())
    readings = {REFERENCE: macro.outputs()[0]}
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            if (temp, vdd) != REFERENCE:
                readings[temp, vdd] = macro.outputs(temp=temp, vdd=vdd, hold=vdd / 2)[0]

rows = [(temp, vdd, current) for (temp, vdd), current in sorted(readings.items())]
record(run_folder() / "drift.tsv", ("temp_c", "vdd_v", "current_a"), rows)

reference = readings.pop(REFERENCE)
for value in drift_pct(list(readings.values()), reference):
    emit("drift_pct", value)
emit("code", result.code)
