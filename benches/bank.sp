volbias mirror bank alone, outputs at vdd / 2 in the low and the high range
* vbp from a diode of the core's mirror shape at 20 nA, vcp from the core's 0.5/40 diode at 10 nA

vdd vdd 0 {vdd}
vss vss 0 0

xbank vdd vss vbp vcp range_on range_off iout1 iout2 iout3 iout4 mirror_bank

xdiodea vbp vbp vdd vdd sg13_lv_pmos w=2u l=40u
xdiodeb vbp vbp vdd vdd sg13_lv_pmos w=2u l=40u
ibp vbp 0 20n
xcascode vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=40u
icp vcp 0 10n

* range lines at vdd levels through 1 kohm, 0 for the low range and 1 for the high
vrange range 0 0
bon range_on_drive 0 v = v(vdd) * v(range)
boff range_off_drive 0 v = v(vdd) * (1 - v(range))
ron range_on_drive range_on 1k
roff range_off_drive range_off 1k

vout1 iout1 0 {vdd/2}
vout2 iout2 0 {vdd/2}
vout3 iout3 0 {vdd/2}
vout4 iout4 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames

op
let iout1 = -i(vout1)
let iout2 = -i(vout2)
let iout3 = -i(vout3)
let iout4 = -i(vout4)
let vbn = v(xbank.vbn)
let vcn = v(xbank.vcn)
wrdata bank_low.txt iout1 iout2 iout3 iout4 vbn vcn

alter vrange dc = 1
op
let iout1 = -i(vout1)
let iout2 = -i(vout2)
let iout3 = -i(vout3)
let iout4 = -i(vout4)
let vbn = v(xbank.vbn)
let vcn = v(xbank.vcn)
wrdata bank_high.txt iout1 iout2 iout3 iout4 vbn vcn
.endc
.end
