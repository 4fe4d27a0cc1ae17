volbias output 1 current noise at the reset code, outputs at vdd/2
.include benches/fixture.spice

vdd vdd 0 dc {vdd} ac 0
* output 1's current as a voltage, one volt per ampere
hsense sense 0 vout1 1

.control
op
set wr_singlescale
set wr_vecnames
let iout1 = -i(vout1)
let kickb = v(xdut.xstartup.kickb)
let supply = v(vdd)
wrdata noise_op.txt iout1 kickb supply
noise v(sense) vdd dec 20 0.5 20k
setplot noise1
let density = onoise_spectrum
wrdata noise.txt density
.endc
.end
