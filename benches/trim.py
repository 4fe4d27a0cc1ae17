from volbias.bench import corner, run_folder
from volbias.macro import Macro, error_pct
from volbias.measure import emit
from volbias.ngspice import Session
from volbias.trim import trim

SUPPLIES = (1.1, 1.2, 1.3)

conditions = corner()
with Session(run_folder()) as session:
    # production trim: 1.2 V and 27 C, output 1 read at vdd/2
    macro = Macro(session, {**conditions, "vdd": 1.2})
    macro.set(temp=27)
    result = trim(macro.read)
    macro.set(count=result.count)

    for vdd in SUPPLIES:
        for hold in (0.3, vdd - 0.3):
            emit("error_pct", error_pct(macro.outputs(vdd=vdd, hold=hold)[0]))

emit("count", result.count)
emit("reads", len(result.visited))
