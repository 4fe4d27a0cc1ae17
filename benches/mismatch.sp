volbias outputs 2 to 4 against output 1, outputs at vdd/2
.include benches/fixture.spice

vdd vdd 0 {vdd}

.control
op
set wr_singlescale
set wr_vecnames
let iout1 = -i(vout1)
let iout2 = -i(vout2)
let iout3 = -i(vout3)
let iout4 = -i(vout4)
let kickb = v(xdut.xstartup.kickb)
let supply = v(vdd)
wrdata mismatch.txt iout1 iout2 iout3 iout4 kickb supply
.endc
.end
