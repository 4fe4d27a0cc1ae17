volbias supply ramp, then a dip of vdd while running, output 1 held at vdd/2
.include benches/fixture.spice

* ramp time, and the dip's level and length once the macro has run for 1.5 ms
.param ramp=10u low={vdd} hold=1u
.param dip={ramp + 1.5m}
.csparam ramp = {ramp}
.csparam dip = {dip}
.csparam back = {dip + 20u + hold}
.csparam stop = {dip + 20u + hold + 2m}
vdd vdd 0 pwl(0 0 {ramp} {vdd} {dip} {vdd} {dip + 10u} {low} {dip + 10u + hold} {low} {dip + 20u + hold} {vdd})

.control
save i(vout1)
tran 2u $&stop
set wr_singlescale
set wr_vecnames
let iout1 = -i(vout1)
wrdata events.txt iout1
echo "$&ramp $&dip $&back" > events_times.txt
.endc
.end
