volbias model blocks: core pair, one string unit, one switch, bank, pmos mirror device
* each block alone at its own bias, sizes as the design intends them, never from the circuits
* the bench sets temperature, sweeps iset, vout and vgate, and substitutes the unit length

vdd vdd 0 1.2

* bias current, copied to every block by current-controlled sources
iset vdd setx 20n
vsense setx d1 0

* core pair, m1 one 8/20 unit, m2 eight, both at the core's vds
* one servo moves vbn until m1 sinks iset, the other moves m2's source until m2 sinks it
* m2's source is driven, not pulled by a current, because a current pull also balances
* with the source junction forward biased
vds dref 0 0.25
eservo vbn 0 d1 dref 200
xm1 d1 vbn 0 0 sg13_lv_nmos w=8u l=20u
ed2 d2x rtop dref 0 1
vm2 d2x d2 0
hm2 m2sense 0 vm2 1e9
hset setsense 0 vsense 1e9
ertop rtop 0 m2sense setsense 1000
xm2a d2 vbn rtop 0 sg13_lv_nmos w=8u l=20u
xm2b d2 vbn rtop 0 sg13_lv_nmos w=8u l=20u
xm2c d2 vbn rtop 0 sg13_lv_nmos w=8u l=20u
xm2d d2 vbn rtop 0 sg13_lv_nmos w=8u l=20u
xm2e d2 vbn rtop 0 sg13_lv_nmos w=8u l=20u
xm2f d2 vbn rtop 0 sg13_lv_nmos w=8u l=20u
xm2g d2 vbn rtop 0 sg13_lv_nmos w=8u l=20u
xm2h d2 vbn rtop 0 sg13_lv_nmos w=8u l=20u

* pmos mirror device, two 2/40 fingers as a diode
xpa pg pg vdd vdd sg13_lv_pmos w=2u l=40u
xpb pg pg vdd vdd sg13_lv_pmos w=2u l=40u
fpmos pg 0 vsense 1

* bank, reference and cascode bias fed as the pmos copies feed them, four cascoded sinks
fref vdd vbk vsense 1
xnr reference vbk 0 0 sg13_lv_nmos w=3.5u l=200u
xnrc vbk vcn reference 0 sg13_lv_nmos w=4u l=8u
fbias vdd vcn vsense 0.5
xnb vcn vcn 0 0 sg13_lv_nmos w=0.3u l=100u
vout o1 0 0.6
xn1 s1 vbk 0 0 sg13_lv_nmos w=3.5u l=200u
xn1c o1 vcn s1 0 sg13_lv_nmos w=4u l=8u
* sinks 2 to 4 load vbk with their gates, because the reference copy feeds their gate leakage
eo2 o2 0 o1 0 1
xn2 s2 vbk 0 0 sg13_lv_nmos w=3.5u l=200u
xn2c o2 vcn s2 0 sg13_lv_nmos w=4u l=8u
eo3 o3 0 o1 0 1
xn3 s3 vbk 0 0 sg13_lv_nmos w=3.5u l=200u
xn3c o3 vcn s3 0 sg13_lv_nmos w=4u l=8u
eo4 o4 0 o1 0 1
xn4 s4 vbk 0 0 sg13_lv_nmos w=3.5u l=200u
xn4c o4 vcn s4 0 sg13_lv_nmos w=4u l=8u

* one string unit, the one that count 32 bypasses, 10 mV across
vunit ua 0 10m
xunit ua 0 0 rhigh w=0.5u l={unit_length}

* one bypass switch, on, 1 mV across
vgate sg 0 1.2
vswitch sd 0 1m
xswitch sd sg 0 0 sg13_lv_nmos w=1.5u l=0.13u

.nodeset v(vbn)=0.1 v(d1)=0.25 v(rtop)=0.05 v(pg)=0.7 v(vbk)=0.3 v(vcn)=0.4
.end
