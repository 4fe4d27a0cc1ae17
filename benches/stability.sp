volbias core loop, small-signal current injected at the m1 cascode drain
.include benches/fixture.spice

vdd vdd 0 {vdd}
iinject 0 xdut.x dc 0 ac 1

.control
op
set wr_singlescale
set wr_vecnames
let iout1 = -i(vout1)
let kickb = v(xdut.xstartup.kickb)
let supply = v(vdd)
wrdata stability_op.txt iout1 kickb supply
ac dec 20 1 100meg
let drain = mag(v(xdut.x))
let gate = mag(v(xdut.vbn))
let output = mag(i(vout1))
wrdata stability.txt drain gate output
.endc
.end
