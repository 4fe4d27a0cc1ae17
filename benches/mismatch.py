from volbias.bench import corner, run_folder
from volbias.macro import Macro
from volbias.measure import emit, mismatch_pct
from volbias.ngspice import Session

# an operating point through Macro, which takes the extraction's coupling capacitors to ground
with Session(run_folder()) as session:
    outputs = Macro(session, corner()).outputs()

for k in (2, 3, 4):
    emit(f"out{k}_pct", mismatch_pct(outputs[0], outputs[k - 1]))
