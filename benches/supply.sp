volbias supply current over an idle window after a 10 us ramp, both ranges, at the code the production trim keeps at tt
.include benches/fixture.spice

vdd vdd 0 pwl(0 0 10u {vdd})

.control
* the production trim keeps code +3 at tt, and the supply is judged on the trimmed macro
alter vcode = 3
save i(vdd) i(vss) i(vout1) i(vout2) i(vout3) i(vout4)
set wr_singlescale
set wr_vecnames

tran 5u 2m
let idd = -i(vdd)
let iss = i(vss)
let iout1 = -i(vout1)
let iout2 = -i(vout2)
let iout3 = -i(vout3)
let iout4 = -i(vout4)
wrdata supply.txt idd iss iout1 iout2 iout3 iout4

* the high range from its own ramp
alter vrange = 1
tran 5u 2m
let idd = -i(vdd)
let iss = i(vss)
let iout1 = -i(vout1)
let iout2 = -i(vout2)
let iout3 = -i(vout3)
let iout4 = -i(vout4)
wrdata supply_high.txt idd iss iout1 iout2 iout3 iout4
.endc
.end
