volbias output 1 at every trim code in signed order, outputs at vdd/2
.include benches/fixture.spice

vdd vdd 0 {vdd}

.control
* each code starts from the last one's solution, so the sweep stays on the running state
dc vcode -32 31 1
set wr_singlescale
set wr_vecnames
let iout1 = -i(vout1)
let kickb = v(xdut.xstartup.kickb)
wrdata codes.txt iout1 kickb
.endc
.end
