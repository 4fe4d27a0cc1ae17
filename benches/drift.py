from volbias.bench import corner, run_folder
from volbias.macro import Macro
from volbias.measure import drift_pct, emit
from volbias.ngspice import Session
from volbias.trim import trim

TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.1, 1.2, 1.3)

conditions = corner()
with Session(run_folder()) as session:
    macro = Macro(session, {**conditions, "vdd": 1.2})
    macro.set(temp=27)
    result = trim(macro.read)
    reference = macro.outputs(count=result.count)[0]

    readings = []
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            if (temp, vdd) != (27, 1.2):
                readings.append(macro.outputs(temp=temp, vdd=vdd, hold=vdd / 2)[0])

for value in drift_pct(readings, reference):
    emit("drift_pct", value)
emit("count", result.count)
