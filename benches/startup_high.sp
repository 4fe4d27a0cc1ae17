volbias start-up from a 10 us supply ramp with the trim bus at zero and range_high = 1
.include benches/fixture.spice

vdd vdd 0 pwl(0 0 10u {vdd})

.control
alter vrange = 1
save i(vout1) @n.xdut.xstartup.xms.nsg13_lv_pmos[ids] @n.xdut.xstartup.xmia.nsg13_lv_pmos[ids]
+ @n.xdut.xstartup.xmix.nsg13_lv_pmos[ids]
tran 5u 3m
set wr_singlescale
set wr_vecnames
let iout1 = -i(vout1)
let sense = @n.xdut.xstartup.xms.nsg13_lv_pmos[ids]
let inject_vbp = @n.xdut.xstartup.xmia.nsg13_lv_pmos[ids]
let inject_x = @n.xdut.xstartup.xmix.nsg13_lv_pmos[ids]
wrdata startup.txt iout1 sense inject_vbp inject_x
.endc
.end
