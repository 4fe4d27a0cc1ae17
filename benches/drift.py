from volbias.bench import corner, run_folder
from volbias.macro import production_trim
from volbias.measure import drift_pct, emit
from volbias.ngspice import Session

TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.1, 1.2, 1.3)

with Session(run_folder()) as session:
    macro, result = production_trim(session, corner())
    reference = macro.outputs()[0]

    readings = []
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            if (temp, vdd) != (27, 1.2):
                readings.append(macro.outputs(temp=temp, vdd=vdd, hold=vdd / 2)[0])

for value in drift_pct(readings, reference):
    emit("drift_pct", value)
emit("code", result.code)
