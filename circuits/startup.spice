* start-up: active-low kick held by a cap through the ramp, released by a copy of the core's pmos current
.subckt startup vdd vss vbp x

* 0.35 pF holds kickb low while vdd ramps
xck kickb vss cap_cmim w=15u l=15u
* 0.5/10 sense releases kickb 10 to 40 us after vbp falls, once the loop has taken over
xms kickb vbp vdd vdd sg13_lv_pmos w=0.5u l=10u

* injectors are pmos because an off nmos leaks about 1 nA at ff, 70 C
* the vbp injector sits at vsg = -0.4 V once the core runs
xmia vss kickb vbp vdd sg13_lv_pmos w=0.5u l=10u
* x carries the core's 3.75 pF, which the core's own 20 nA would take 0.3 ms to charge
* 0.3/40 keeps this injector under 10 pA at zero vsg
xmix x kickb vdd vdd sg13_lv_pmos w=0.3u l=40u
.ends startup
