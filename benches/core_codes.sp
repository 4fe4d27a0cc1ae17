volbias core alone, its 63 thermometer lines stepped from count 0 to 63, current read through a pmos copy
.include benches/core_fixture.spice

.control
* each count starts from the last one's solution, so the sweep stays on the running state
dc vcount 0 63 1
set wr_singlescale
set wr_vecnames
let core = i(vsense)
let kickb = v(xstartup.kickb)
wrdata core_codes.txt core kickb
.endc
.end
