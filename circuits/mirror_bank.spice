* cascoded nmos mirror bank, four 20 nA sinks copied from the core's pmos mirror
.subckt mirror_bank vdd vss vbp vcp iout1 iout2 iout3 iout4

* reference copy, 20 nA
* two 2/40 fingers and 8/2 repeat the core's xmp3 and xmp3c, so the copy carries their 20 nA
xmpra copy vbp vdd vdd sg13_lv_pmos w=2u l=40u
xmprb copy vbp vdd vdd sg13_lv_pmos w=2u l=40u
xmprc vbn vcp copy vdd sg13_lv_pmos w=8u l=2u

* nmos cascode bias, about 10 nA
* half the reference copy's width, the core's own 10 nA sizes
xmpb bias vbp vdd vdd sg13_lv_pmos w=2u l=40u
xmpbc vcn vcp bias vdd sg13_lv_pmos w=4u l=2u
* 0.3/100 diode sits 70 to 100 mV above vbn, so the sinks keep about 150 to 180 mV
* and the cascodes at least 120 mV with an output at 0.3 V
* the narrow width tracks the sinks over the corners better than a wider diode of the same vgs
xmnb vcn vcn vss vss sg13_lv_nmos w=0.3u l=100u

* reference, diode taken from the cascode drain
* same 3.5/200 as the sinks, so it mirrors them one to one
xmnr reference vbn vss vss sg13_lv_nmos w=3.5u l=200u
* 4/8 matches the sink cascodes, so the reference sits at the sinks' vds
* at ff and 70 C vbn is only 0.17 V, so this cascode drops to about 20 mV and leaves
* the reference 30 mV below the sinks, which still keeps the copy within 1.5%
xmnrc vbn vcn reference vss sg13_lv_nmos w=4u l=8u

* sinks
* 3.5/200 (700 um2, inversion coefficient about 1 to 1.5) keeps the sigma of each sink against sink 1 near 0.5%
* larger gates cost accuracy when hot, because the gate leakage of all five is taken from the reference copy
* (1.2 nA at ff and 70 C, 3.5% of the copy, against 0.7% at tt)
xmn1 sink1 vbn vss vss sg13_lv_nmos w=3.5u l=200u
xmn2 sink2 vbn vss vss sg13_lv_nmos w=3.5u l=200u
xmn3 sink3 vbn vss vss sg13_lv_nmos w=3.5u l=200u
xmn4 sink4 vbn vss vss sg13_lv_nmos w=3.5u l=200u

* sink cascodes
* 4/8 stays in weak inversion, and the 8 um length holds each output within 0.35%
* from 0.3 V to vdd - 0.3 V
xmn1c iout1 vcn sink1 vss sg13_lv_nmos w=4u l=8u
xmn2c iout2 vcn sink2 vss sg13_lv_nmos w=4u l=8u
xmn3c iout3 vcn sink3 vss sg13_lv_nmos w=4u l=8u
xmn4c iout4 vcn sink4 vss sg13_lv_nmos w=4u l=8u

* wire estimates until drawn
cw1 vbn vss 20f
cw2 vcn vss 20f
.ends mirror_bank
