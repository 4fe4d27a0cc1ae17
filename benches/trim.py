from volbias.bench import RANGE_RATIO, corner, run_folder
from volbias.macro import error_pct, production_trim
from volbias.measure import emit
from volbias.ngspice import Session

SUPPLIES = (1.1, 1.2, 1.3)

# one trim walk in the low range, as production makes it, then both ranges read at the kept code
with Session(run_folder()) as session:
    macro, result = production_trim(session, corner())
    readings = {}
    for range_high in (0, 1):
        macro.set(range_high=range_high)
        for vdd in SUPPLIES:
            for hold in (0.3, vdd - 0.3):
                readings[range_high, vdd, hold] = macro.outputs(vdd=vdd, hold=hold)[0]

for (range_high, vdd, hold), current in readings.items():
    if range_high:
        emit("high_error_pct", error_pct(current / RANGE_RATIO))
    else:
        emit("error_pct", error_pct(current))

# output 1 from an output at 0.3 V to one at vdd - 0.3 V, in the high range
for vdd in SUPPLIES:
    emit("high_compliance_pct", 100 * (readings[1, vdd, vdd - 0.3] / readings[1, vdd, 0.3] - 1))
emit("code", result.code)
emit("reads", len(result.visited))
