from volbias.bench import RESET_CODE, corner, run_folder
from volbias.macro import Macro, deck, error_pct, pin_waveforms, ran_to_end
from volbias.measure import emit, window_mean
from volbias.ngspice import Session
from volbias.trim import trim

RAMP = 10e-6
LOAD_AT = 1e-3
EDGE = 1e-9
STOP = 3e-3
WINDOW = 0.5e-3

conditions = corner()
vdd = conditions["vdd"]
with Session(run_folder()) as session:
    # trim at the corner's own supply and temperature
    macro = Macro(session, conditions)
    result = trim(macro.read)
    untrimmed = dict(result.visited)[RESET_CODE]

    # power up from the ramp at the reset code, then load the trim code on the pins with 1 ns edges
    pins = pin_waveforms([(0, RESET_CODE, 0), (LOAD_AT, result.code, 0)], vdd, EDGE, RAMP)
    session.load(deck(conditions, f"vdd vdd 0 pwl(0 0 {RAMP} {vdd})", pins=pins))
    session.command("save i(vout1) i(vout2) i(vout3) i(vout4)")
    session.command(f"tran 5u {STOP}")
    time = session.vector("time")
    ran_to_end(time, STOP, "the transient")
    outputs = [-session.vector(f"i(vout{k})") for k in range(1, 5)]

started = window_mean(time, outputs[0], LOAD_AT - 0.3e-3, LOAD_AT)
if abs(started / untrimmed - 1) > 0.01:
    raise SystemExit(
        f"after the ramp output 1 reads {started:.5g} A, against {untrimmed:.5g} A at the untrimmed "
        "operating point, so the macro did not start into its running state"
    )

for output in outputs:
    emit("error_pct", error_pct(window_mean(time, output, STOP - WINDOW, STOP)))
emit("code", result.code)
emit("untrimmed_error_pct", error_pct(untrimmed))
