volbias core alone at the reset count 32, vds of m1 and m2
.include benches/core_fixture.spice

.control
op
let core = i(vsense)
let kickb = v(xstartup.kickb)
let supply = v(vdd)
let m1d = v(xcore.m1d)
let m2d = v(xcore.m2d)
let rtop = v(xcore.rtop)
set wr_singlescale
set wr_vecnames
wrdata core_op.txt core kickb supply m1d m2d rtop
.endc
.end
