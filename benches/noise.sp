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
* output 1 against its own voltage, past vdd - 0.3 V at the low supply, for the datasheet
dc vout1 0.3 1.0 0.02
let iout1 = -i(vout1)
wrdata output.txt iout1
noise v(sense) vdd dec 20 0.5 20k
setplot noise1
let density = onoise_spectrum
wrdata noise.txt density
.endc
.end
