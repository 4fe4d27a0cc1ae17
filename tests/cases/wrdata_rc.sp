* rc step and response for the wrdata reader
v1 in 0 pwl(0 0 1n 1) ac 1
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 0.5u 5u
linearize v(out) i(v1)
wrdata wrdata_rc_step.txt v(out) i(v1)
ac dec 1 1k 1meg
wrdata wrdata_rc_ac.txt v(out)
.endc
.end
