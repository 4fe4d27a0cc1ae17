volbias model blocks: core pair, pmos mirror with the bank, one string unit, one switch
* each block alone at its own bias, sizes as the design intends them, never from the circuits
* the bench sets temperature and range, sweeps iset and vdd, and substitutes the unit length

vdd vdd 0 1.2

* bias current, copied to every block by current-controlled sources
iset vdd setx 20n
vsense setx d1 0

* range lines at vdd levels, range 0 for the low range and 1 for the high
vrange range 0 0
bon range_on 0 v = v(vdd) * v(range)
boff range_off 0 v = v(vdd) * (1 - v(range))

* core pair, m1 one 8/20 unit, m2 eight, both at the core's vds
* one servo moves vbn until m1 sinks iset, the other moves m2's source until m2 sinks it
* m2's source is driven, not pulled by a current, because a current pull also balances
* with the source junction forward biased
* the vbn servo saturates at 0.6 V: a linear one let the operating points of the vout and vdd
* sweeps settle with vbn at -50 V and iset flowing into m1's gate
vds dref 0 0.25
bservo vbn 0 v = 0.6 * tanh(200 * (v(d1) - v(dref)) / 0.6)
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

* pmos mirror, two 2/40 fingers a side under 8/2 cascodes, diode taken from the cascode drain
* m2's branch pulls iset from vbp, so the diode's fingers carry iset less the gate current
* of every finger on vbp
fm2 vbp 0 vsense 1
vdiode vdd pbs 0
xp3a pb vbp pbs vdd sg13_lv_pmos w=2u l=40u
xp3b pb vbp pbs vdd sg13_lv_pmos w=2u l=40u
xp3c vbp vcp pb vdd sg13_lv_pmos w=8u l=2u
xp4a pa vbp vdd vdd sg13_lv_pmos w=2u l=40u
xp4b pa vbp vdd vdd sg13_lv_pmos w=2u l=40u
xp4c xa vcp pa vdd sg13_lv_pmos w=8u l=2u
vx xa 0 0.6

* core's cascode biases: the 10 nA copy into the nmos bias, and vcp from a 0.5/40 diode
xp5 pc vbp vdd vdd sg13_lv_pmos w=2u l=40u
xp5c cnx vcp pc vdd sg13_lv_pmos w=4u l=2u
vcorecn cnx 0 0.4
xn7 vcp vbn 0 0 sg13_lv_nmos w=2u l=10u
xp7 vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=40u

* bank copy units: two 2/40 fingers behind a 2/0.5 source switch, a 2/0.3 cascode at vcp and
* 0.3/1 pull-downs on the finger drains and 0.3/4 on the sources; unit 0 always on, units 1 to 4 in the high range
xs0 s0 0 vdd vdd sg13_lv_pmos w=2u l=0.5u
xf0a f0 vbp s0 vdd sg13_lv_pmos w=2u l=40u
xf0b f0 vbp s0 vdd sg13_lv_pmos w=2u l=40u
xc0 c0 vcp f0 vdd sg13_lv_pmos w=2u l=0.3u
xd0 f0 vdd 0 vdd sg13_lv_pmos w=0.3u l=1u
xu0 s0 vdd 0 vdd sg13_lv_pmos w=0.3u l=4u
vcopy0 c0 vbk 0

xs1 s1 range_off vdd vdd sg13_lv_pmos w=2u l=0.5u
xf1a f1 vbp s1 vdd sg13_lv_pmos w=2u l=40u
xf1b f1 vbp s1 vdd sg13_lv_pmos w=2u l=40u
xc1 ch vcp f1 vdd sg13_lv_pmos w=2u l=0.3u
xd1 f1 range_on 0 vdd sg13_lv_pmos w=0.3u l=1u
xu1 s1 range_on 0 vdd sg13_lv_pmos w=0.3u l=4u

xs2 s2 range_off vdd vdd sg13_lv_pmos w=2u l=0.5u
xf2a f2 vbp s2 vdd sg13_lv_pmos w=2u l=40u
xf2b f2 vbp s2 vdd sg13_lv_pmos w=2u l=40u
xc2 ch vcp f2 vdd sg13_lv_pmos w=2u l=0.3u
xd2 f2 range_on 0 vdd sg13_lv_pmos w=0.3u l=1u
xu2 s2 range_on 0 vdd sg13_lv_pmos w=0.3u l=4u

xs3 s3 range_off vdd vdd sg13_lv_pmos w=2u l=0.5u
xf3a f3 vbp s3 vdd sg13_lv_pmos w=2u l=40u
xf3b f3 vbp s3 vdd sg13_lv_pmos w=2u l=40u
xc3 ch vcp f3 vdd sg13_lv_pmos w=2u l=0.3u
xd3 f3 range_on 0 vdd sg13_lv_pmos w=0.3u l=1u
xu3 s3 range_on 0 vdd sg13_lv_pmos w=0.3u l=4u

xs4 s4 range_off vdd vdd sg13_lv_pmos w=2u l=0.5u
xf4a f4 vbp s4 vdd sg13_lv_pmos w=2u l=40u
xf4b f4 vbp s4 vdd sg13_lv_pmos w=2u l=40u
xc4 ch vcp f4 vdd sg13_lv_pmos w=2u l=0.3u
xd4 f4 range_on 0 vdd sg13_lv_pmos w=0.3u l=1u
xu4 s4 range_on 0 vdd sg13_lv_pmos w=0.3u l=4u
vcopies ch vbk 0

* gate-current ballast, four 2/40 fingers on vbp with source and drain at vdd in the low range
* and at vss in the high, so vbp carries the same gate load in both ranges
xga bl vbp bl vdd sg13_lv_pmos w=2u l=40u
xgb bl vbp bl vdd sg13_lv_pmos w=2u l=40u
xgc bl vbp bl vdd sg13_lv_pmos w=2u l=40u
xgd bl vbp bl vdd sg13_lv_pmos w=2u l=40u
xgs bl range_on vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xgp bl range_on 0 0 sg13_lv_nmos w=0.15u l=0.13u

* bank cascode bias, one 2/40 finger under a 4/2 cascode into 0.3/100 diode fingers,
* four in the low range and one in the high, each behind a 0.15/0.13 switch
xpb bb vbp vdd vdd sg13_lv_pmos w=2u l=40u
xpbc vcnb vcp bb vdd sg13_lv_pmos w=4u l=2u
xnb0 vcnb vcnb nb0 0 sg13_lv_nmos w=0.3u l=100u
xnbs0 nb0 vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u
xnb1 vcnb vcnb nb1 0 sg13_lv_nmos w=0.3u l=100u
xnbs1 nb1 range_off 0 0 sg13_lv_nmos w=0.15u l=0.13u
xnb2 vcnb vcnb nb2 0 sg13_lv_nmos w=0.3u l=100u
xnbs2 nb2 range_off 0 0 sg13_lv_nmos w=0.15u l=0.13u
xnb3 vcnb vcnb nb3 0 sg13_lv_nmos w=0.3u l=100u
xnbs3 nb3 range_off 0 0 sg13_lv_nmos w=0.15u l=0.13u

* reference, two 1.75/200 fingers under two 24/8 cascodes, diode taken from the cascode drain
vref vbk rd 0
xnra reference vbk 0 0 sg13_lv_nmos w=1.75u l=200u
xnrb reference vbk 0 0 sg13_lv_nmos w=1.75u l=200u
xnrca rd vcnb reference 0 sg13_lv_nmos w=24u l=8u
xnrcb rd vcnb reference 0 sg13_lv_nmos w=24u l=8u

* four sinks of the reference's sizes; sinks 2 to 4 load vbk with their gates, because
* the reference copy feeds their gate leakage, and their outputs at 0.3, 0.8 and 1.0 V give
* the outputs' voltage dependence from the same sweep
vout o1 0 0.6
xn1a s1n vbk 0 0 sg13_lv_nmos w=1.75u l=200u
xn1b s1n vbk 0 0 sg13_lv_nmos w=1.75u l=200u
xn1ca o1 vcnb s1n 0 sg13_lv_nmos w=24u l=8u
xn1cb o1 vcnb s1n 0 sg13_lv_nmos w=24u l=8u
vout2 o2 0 0.3
xn2a s2n vbk 0 0 sg13_lv_nmos w=1.75u l=200u
xn2b s2n vbk 0 0 sg13_lv_nmos w=1.75u l=200u
xn2ca o2 vcnb s2n 0 sg13_lv_nmos w=24u l=8u
xn2cb o2 vcnb s2n 0 sg13_lv_nmos w=24u l=8u
vout3 o3 0 0.8
xn3a s3n vbk 0 0 sg13_lv_nmos w=1.75u l=200u
xn3b s3n vbk 0 0 sg13_lv_nmos w=1.75u l=200u
xn3ca o3 vcnb s3n 0 sg13_lv_nmos w=24u l=8u
xn3cb o3 vcnb s3n 0 sg13_lv_nmos w=24u l=8u
vout4 o4 0 1.0
xn4a s4n vbk 0 0 sg13_lv_nmos w=1.75u l=200u
xn4b s4n vbk 0 0 sg13_lv_nmos w=1.75u l=200u
xn4ca o4 vcnb s4n 0 sg13_lv_nmos w=24u l=8u
xn4cb o4 vcnb s4n 0 sg13_lv_nmos w=24u l=8u

* one string unit, the one that count 32 bypasses, 10 mV across
vunit ua 0 10m
xunit ua 0 0 rhigh w=0.5u l={unit_length}

* one bypass switch, on, its gate at vdd as the decoder drives it, 1 mV across
vswitch sd 0 1m
xswitch sd vdd 0 0 sg13_lv_nmos w=1.5u l=0.13u

.nodeset v(vbn)=0.1 v(d1)=0.25 v(rtop)=0.05 v(vbp)=0.82 v(vcp)=0.8 v(pb)=1.07 v(f0)=1.1 v(vbk)=0.21
+ v(vcnb)=0.2 v(reference)=0.17
.end
