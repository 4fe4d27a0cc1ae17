* subthreshold beta multiplier, m2 source on the trim string
.subckt core vdd vss vbp vcp vbn x t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63

* pmos mirror, 20 nA a side
* 4/40 in two 2 um fingers: the mirror and the bank's copy of it were half the untrimmed
* output's mismatch at 2/20, and every copy of vbp is drawn in 2 um fingers, because a 4 um
* finger reads a 3 mV lower vsg and would copy 6% low
xmp3a pb vbp vdd vdd sg13_lv_pmos w=2u l=40u
xmp3b pb vbp vdd vdd sg13_lv_pmos w=2u l=40u
xmp4a pa vbp vdd vdd sg13_lv_pmos w=2u l=40u
xmp4b pa vbp vdd vdd sg13_lv_pmos w=2u l=40u
* 8/2 cascodes sit in weak inversion, so vcp leaves 0.15 to 0.2 V on the mirror
xmp3c vbp vcp pb vdd sg13_lv_pmos w=8u l=2u
xmp4c x vcp pa vdd sg13_lv_pmos w=8u l=2u

* m1 and m2, one 3 x 3 common-centroid array of 8/20 units, deep in weak inversion
* so that v(rtop) stays near ut ln 8 at every corner and count
* 160 um2 a unit keeps the pair's share of the untrimmed output's sigma near 0.5%
xmn1 m1d vbn vss vss sg13_lv_nmos w=8u l=20u
xmn2a m2d vbn rtop vss sg13_lv_nmos w=8u l=20u
xmn2b m2d vbn rtop vss sg13_lv_nmos w=8u l=20u
xmn2c m2d vbn rtop vss sg13_lv_nmos w=8u l=20u
xmn2d m2d vbn rtop vss sg13_lv_nmos w=8u l=20u
xmn2e m2d vbn rtop vss sg13_lv_nmos w=8u l=20u
xmn2f m2d vbn rtop vss sg13_lv_nmos w=8u l=20u
xmn2g m2d vbn rtop vss sg13_lv_nmos w=8u l=20u
xmn2h m2d vbn rtop vss sg13_lv_nmos w=8u l=20u

* nmos cascodes
* m2 cascode is eight fingers of the m1 cascode, so its source sits ut ln 8 higher and vds of m1 and m2 match
* one wide finger reads a lower vt and breaks that
xmn1k x vcn m1d vss sg13_lv_nmos w=2u l=4u
xmn2k vbp vcn m2d vss sg13_lv_nmos w=16u l=4u ng=8

* level-shifted diode
* m1 vgs is only 50 to 140 mV, so the diode closes through a two-vgs follower from the cascode drain
* 0.3/60 lifts x to 0.31 V at ff, 70 C and wcs passives, which leaves the m1 cascode 0.12 V of vds
xmnf vdd x fy vss sg13_lv_nmos w=0.3u l=60u
xmnf2 fy fy vbn vss sg13_lv_nmos w=0.3u l=60u
* 4/20 shares m1's length, so its current tracks m1's where vbn falls to 27 mV (ff, 70 C,
* wcs passives) and the follower still lifts x enough for the m1 cascode
xmns vbn vbn vss vss sg13_lv_nmos w=4u l=20u
* 3.75 pF makes x the loop's dominant pole below the one that m1 and m2's gates put at vbn
* x is a port so that the start-up can charge this cap
xcx x vss cap_cmim w=50u l=50u

* cascode bias, 10 nA
* vcn puts m1 drain at the vgs of a 0.5/80 diode, 0.2 to 0.29 V over the corners
xmp5 pc vbp vdd vdd sg13_lv_pmos w=2u l=40u
xmp5c vcn vcp pc vdd sg13_lv_pmos w=4u l=2u
xmn6 vcn vcn nc vss sg13_lv_nmos w=1u l=4u
xmn5 nc nc vss vss sg13_lv_nmos w=0.5u l=80u

* pmos cascode bias, 10 nA
* 0.5/40 diode: vsg about 0.45 V at tt, 0.18 V above the cascodes' own
xmn7 vcp vbn vss vss sg13_lv_nmos w=2u l=10u
xmp7 vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=40u

xtrim rtop vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 trim_array

.ends core
