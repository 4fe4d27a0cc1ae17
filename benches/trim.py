from volbias.bench import corner, run_folder
from volbias.macro import error_pct, production_trim
from volbias.measure import emit
from volbias.ngspice import Session

SUPPLIES = (1.1, 1.2, 1.3)

with Session(run_folder()) as session:
    macro, result = production_trim(session, corner())
    for vdd in SUPPLIES:
        for hold in (0.3, vdd - 0.3):
            emit("error_pct", error_pct(macro.outputs(vdd=vdd, hold=hold)[0]))

emit("code", result.code)
emit("reads", len(result.visited))
