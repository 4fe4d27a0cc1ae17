* cascoded nmos mirror bank, four sinks copied from the core's pmos mirror, 20 nA or 100 nA each
.subckt mirror_bank vdd vss vbp vcp range_on range_off iout1 iout2 iout3 iout4

* reference copy units, 20 nA each
* one unit is always on and four join it in the high range, so the reference carries 20 or 100 nA
* each unit repeats the core's two 2/40 fingers, and every unit has the same 2/0.5 source switch
* (60 uV at 20 nA), so the switch's drop is common to all five
* an off unit's source switch leaks up to 0.3 nA at ff, 70 C, so a 0.3/1 pmos pull-down holds its
* finger drain low and that leakage goes to vss instead of vbn
* a second pull-down holds an off unit's finger sources near a pmos threshold above vss, so the
* fingers sit well off and no node of the unit is held by off devices alone: with the sources
* left floating, gmin stepping missed the first point of some mismatch samples and a codes sweep
* took up to four times as long; it is 0.3/4, because at 0.3/1 a transient at slow_cold stopped
* with a timestep too small when the trim code stepped
* the cascode is 2 um wide so that an off unit's drain junction on vbn stays small: four off
* 8/2 cascodes leaked 120 pA into vbn at ff, 70 C (0.4% of the output), four 2 um ones 30 pA
* it is 0.3 um long so that its vsg is close to the core's 8/2 and the fingers keep the vsd of
* the core's mirror: a 2/2 left them 34 mV short and the copy 3.3% low at tt and 6.0% at ss, 0 C
xms0 source0 vss vdd vdd sg13_lv_pmos w=2u l=0.5u
xmf0a drain0 vbp source0 vdd sg13_lv_pmos w=2u l=40u
xmf0b drain0 vbp source0 vdd sg13_lv_pmos w=2u l=40u
xmc0 vbn vcp drain0 vdd sg13_lv_pmos w=2u l=0.3u
xmd0 drain0 vdd vss vdd sg13_lv_pmos w=0.3u l=1u
xmu0 source0 vdd vss vdd sg13_lv_pmos w=0.3u l=4u

xms1 source1 range_off vdd vdd sg13_lv_pmos w=2u l=0.5u
xmf1a drain1 vbp source1 vdd sg13_lv_pmos w=2u l=40u
xmf1b drain1 vbp source1 vdd sg13_lv_pmos w=2u l=40u
xmc1 vbn vcp drain1 vdd sg13_lv_pmos w=2u l=0.3u
xmd1 drain1 range_on vss vdd sg13_lv_pmos w=0.3u l=1u
xmu1 source1 range_on vss vdd sg13_lv_pmos w=0.3u l=4u

xms2 source2 range_off vdd vdd sg13_lv_pmos w=2u l=0.5u
xmf2a drain2 vbp source2 vdd sg13_lv_pmos w=2u l=40u
xmf2b drain2 vbp source2 vdd sg13_lv_pmos w=2u l=40u
xmc2 vbn vcp drain2 vdd sg13_lv_pmos w=2u l=0.3u
xmd2 drain2 range_on vss vdd sg13_lv_pmos w=0.3u l=1u
xmu2 source2 range_on vss vdd sg13_lv_pmos w=0.3u l=4u

xms3 source3 range_off vdd vdd sg13_lv_pmos w=2u l=0.5u
xmf3a drain3 vbp source3 vdd sg13_lv_pmos w=2u l=40u
xmf3b drain3 vbp source3 vdd sg13_lv_pmos w=2u l=40u
xmc3 vbn vcp drain3 vdd sg13_lv_pmos w=2u l=0.3u
xmd3 drain3 range_on vss vdd sg13_lv_pmos w=0.3u l=1u
xmu3 source3 range_on vss vdd sg13_lv_pmos w=0.3u l=4u

xms4 source4 range_off vdd vdd sg13_lv_pmos w=2u l=0.5u
xmf4a drain4 vbp source4 vdd sg13_lv_pmos w=2u l=40u
xmf4b drain4 vbp source4 vdd sg13_lv_pmos w=2u l=40u
xmc4 vbn vcp drain4 vdd sg13_lv_pmos w=2u l=0.3u
xmd4 drain4 range_on vss vdd sg13_lv_pmos w=0.3u l=1u
xmu4 source4 range_on vss vdd sg13_lv_pmos w=0.3u l=4u

* gate-current ballast on vbp, low range only
* the four high-range units' eight fingers draw gate current from vbp only when on, and the core
* loses that current from its mirror, so the high range read 1.2% low at tt and 3.4% at ff, 70 C
* four fingers held in inversion at zero vds draw what eight draw in saturation (2.0 to 2.2
* times a finger's own), so the ballast carries them in the low range and vbp sees one load
* minimum switches, because a gate held on at vdd draws gate current from the decoder
xmga ballast vbp ballast vdd sg13_lv_pmos w=2u l=40u
xmgb ballast vbp ballast vdd sg13_lv_pmos w=2u l=40u
xmgc ballast vbp ballast vdd sg13_lv_pmos w=2u l=40u
xmgd ballast vbp ballast vdd sg13_lv_pmos w=2u l=40u
xmgs ballast range_on vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmgp ballast range_on vss vss sg13_lv_nmos w=0.15u l=0.13u

* nmos cascode bias, 10 nA in both ranges
xmpb bias vbp vdd vdd sg13_lv_pmos w=2u l=40u
xmpbc vcn vcp bias vdd sg13_lv_pmos w=4u l=2u

* four 0.3/100 diode fingers in the low range and one in the high range, so vcn rises with the
* sinks' inversion level and the sinks keep 0.16 to 0.21 V in both ranges
* each finger has the same minimum source switch, because a switch held on at vdd draws gate
* current from its driver (2.6 nA for a 0.5/10 at tt), while an off one leaks only 0.14 nA
* of the 10 nA at ff, 70 C
xmnb0 vcn vcn diode0 vss sg13_lv_nmos w=0.3u l=100u
xmnbs0 diode0 vdd vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnb1 vcn vcn diode1 vss sg13_lv_nmos w=0.3u l=100u
xmnbs1 diode1 range_off vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnb2 vcn vcn diode2 vss sg13_lv_nmos w=0.3u l=100u
xmnbs2 diode2 range_off vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnb3 vcn vcn diode3 vss sg13_lv_nmos w=0.3u l=100u
xmnbs3 diode3 range_off vss vss sg13_lv_nmos w=0.15u l=0.13u

* reference and sinks, 3.5/200 each as two 1.75/200 fingers
* 700 um2 a device keeps each sink's sigma against sink 1 near 0.5%
* larger gates cost accuracy when hot, because the gate leakage of all five is taken from the
* reference copy (0.9 nA at ff and 70 C in the low range, 8 nA in the high range)
xmnra reference vbn vss vss sg13_lv_nmos w=1.75u l=200u
xmnrb reference vbn vss vss sg13_lv_nmos w=1.75u l=200u
xmn1a sink1 vbn vss vss sg13_lv_nmos w=1.75u l=200u
xmn1b sink1 vbn vss vss sg13_lv_nmos w=1.75u l=200u
xmn2a sink2 vbn vss vss sg13_lv_nmos w=1.75u l=200u
xmn2b sink2 vbn vss vss sg13_lv_nmos w=1.75u l=200u
xmn3a sink3 vbn vss vss sg13_lv_nmos w=1.75u l=200u
xmn3b sink3 vbn vss vss sg13_lv_nmos w=1.75u l=200u
xmn4a sink4 vbn vss vss sg13_lv_nmos w=1.75u l=200u
xmn4b sink4 vbn vss vss sg13_lv_nmos w=1.75u l=200u

* cascodes, 48/8 each as two 24/8 fingers
* wide enough to stay in weak inversion at 100 nA, so the sinks keep their vds with an output
* at 0.3 V, and 8 um long so that each output moves under 0.7% from 0.3 V to vdd - 0.3 V
* the reference's own cascode puts it at the sinks' vds, its diode taken from the cascode drain
xmnrca vbn vcn reference vss sg13_lv_nmos w=24u l=8u
xmnrcb vbn vcn reference vss sg13_lv_nmos w=24u l=8u
xmn1ca iout1 vcn sink1 vss sg13_lv_nmos w=24u l=8u
xmn1cb iout1 vcn sink1 vss sg13_lv_nmos w=24u l=8u
xmn2ca iout2 vcn sink2 vss sg13_lv_nmos w=24u l=8u
xmn2cb iout2 vcn sink2 vss sg13_lv_nmos w=24u l=8u
xmn3ca iout3 vcn sink3 vss sg13_lv_nmos w=24u l=8u
xmn3cb iout3 vcn sink3 vss sg13_lv_nmos w=24u l=8u
xmn4ca iout4 vcn sink4 vss sg13_lv_nmos w=24u l=8u
xmn4cb iout4 vcn sink4 vss sg13_lv_nmos w=24u l=8u

.ends mirror_bank
