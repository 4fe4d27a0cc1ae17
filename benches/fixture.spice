* whole macro, trim bus through 1 kohm, outputs held by sources
.include circuits/core.spice
.include circuits/volbias.spice

xdut vdd vss trim0 trim1 trim2 trim3 trim4 trim5 iout1 iout2 iout3 iout4 volbias
vss vss 0 0

* trim count as a voltage, bus = count xor 36, so count 36 is the bus at zero
.param count=36 rounding=0.01
vcount count 0 {count}
bbit0 bus0 0 v = v(vdd) * (floor(v(count) + rounding) - 2 * floor(v(count) / 2 + rounding))
bbit1 bus1 0 v = v(vdd) * (floor(v(count) / 2 + rounding) - 2 * floor(v(count) / 4 + rounding))
bbit2 bus2 0 v = v(vdd) * (1 - floor(v(count) / 4 + rounding) + 2 * floor(v(count) / 8 + rounding))
bbit3 bus3 0 v = v(vdd) * (floor(v(count) / 8 + rounding) - 2 * floor(v(count) / 16 + rounding))
bbit4 bus4 0 v = v(vdd) * (floor(v(count) / 16 + rounding) - 2 * floor(v(count) / 32 + rounding))
bbit5 bus5 0 v = v(vdd) * (1 - floor(v(count) / 32 + rounding))
rbus0 bus0 trim0 1k
rbus1 bus1 trim1 1k
rbus2 bus2 trim2 1k
rbus3 bus3 trim3 1k
rbus4 bus4 trim4 1k
rbus5 bus5 trim5 1k

vout1 iout1 0 {vdd/2}
vout2 iout2 0 {vdd/2}
vout3 iout3 0 {vdd/2}
vout4 iout4 0 {vdd/2}
