from volbias.bench import corner, run_folder
from volbias.macro import Macro
from volbias.measure import emit, mismatch_pct
from volbias.ngspice import Session

# an operating point through Macro, which takes the extraction's coupling capacitors to ground
with Session(run_folder()) as session:
    macro = Macro(session, corner())
    readings = {range_high: macro.outputs(range_high=range_high) for range_high in (0, 1)}

for range_high, prefix in ((0, ""), (1, "high_")):
    outputs = readings[range_high]
    for k in (2, 3, 4):
        emit(f"{prefix}out{k}_pct", mismatch_pct(outputs[0], outputs[k - 1]))
