volbias core alone at the reset count 32, vds of m1 and m2
.include circuits/startup.spice

vdd vdd 0 {vdd}
vss vss 0 0

xcore vdd vss vbp vcp vbn x
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 core
xstartup vdd vss vbp x startup

* the bank's pmos copy and bias branch as the load on vbp and vcp, into held nodes
xcopya copy vbp vdd vdd sg13_lv_pmos w=2u l=40u
xcopyb copy vbp vdd vdd sg13_lv_pmos w=2u l=40u
xcopyc sense vcp copy vdd sg13_lv_pmos w=8u l=2u
xbias bias vbp vdd vdd sg13_lv_pmos w=2u l=40u
xbiasc held vcp bias vdd sg13_lv_pmos w=4u l=2u
vsense sense 0 0.2
vheld held 0 0.3

* lines t1 to t32 high and the rest low, each through 1 kohm
vline1 line1 0 {vdd}
vline2 line2 0 {vdd}
vline3 line3 0 {vdd}
vline4 line4 0 {vdd}
vline5 line5 0 {vdd}
vline6 line6 0 {vdd}
vline7 line7 0 {vdd}
vline8 line8 0 {vdd}
vline9 line9 0 {vdd}
vline10 line10 0 {vdd}
vline11 line11 0 {vdd}
vline12 line12 0 {vdd}
vline13 line13 0 {vdd}
vline14 line14 0 {vdd}
vline15 line15 0 {vdd}
vline16 line16 0 {vdd}
vline17 line17 0 {vdd}
vline18 line18 0 {vdd}
vline19 line19 0 {vdd}
vline20 line20 0 {vdd}
vline21 line21 0 {vdd}
vline22 line22 0 {vdd}
vline23 line23 0 {vdd}
vline24 line24 0 {vdd}
vline25 line25 0 {vdd}
vline26 line26 0 {vdd}
vline27 line27 0 {vdd}
vline28 line28 0 {vdd}
vline29 line29 0 {vdd}
vline30 line30 0 {vdd}
vline31 line31 0 {vdd}
vline32 line32 0 {vdd}
vline33 line33 0 {0}
vline34 line34 0 {0}
vline35 line35 0 {0}
vline36 line36 0 {0}
vline37 line37 0 {0}
vline38 line38 0 {0}
vline39 line39 0 {0}
vline40 line40 0 {0}
vline41 line41 0 {0}
vline42 line42 0 {0}
vline43 line43 0 {0}
vline44 line44 0 {0}
vline45 line45 0 {0}
vline46 line46 0 {0}
vline47 line47 0 {0}
vline48 line48 0 {0}
vline49 line49 0 {0}
vline50 line50 0 {0}
vline51 line51 0 {0}
vline52 line52 0 {0}
vline53 line53 0 {0}
vline54 line54 0 {0}
vline55 line55 0 {0}
vline56 line56 0 {0}
vline57 line57 0 {0}
vline58 line58 0 {0}
vline59 line59 0 {0}
vline60 line60 0 {0}
vline61 line61 0 {0}
vline62 line62 0 {0}
vline63 line63 0 {0}
rline1 line1 t1 1k
rline2 line2 t2 1k
rline3 line3 t3 1k
rline4 line4 t4 1k
rline5 line5 t5 1k
rline6 line6 t6 1k
rline7 line7 t7 1k
rline8 line8 t8 1k
rline9 line9 t9 1k
rline10 line10 t10 1k
rline11 line11 t11 1k
rline12 line12 t12 1k
rline13 line13 t13 1k
rline14 line14 t14 1k
rline15 line15 t15 1k
rline16 line16 t16 1k
rline17 line17 t17 1k
rline18 line18 t18 1k
rline19 line19 t19 1k
rline20 line20 t20 1k
rline21 line21 t21 1k
rline22 line22 t22 1k
rline23 line23 t23 1k
rline24 line24 t24 1k
rline25 line25 t25 1k
rline26 line26 t26 1k
rline27 line27 t27 1k
rline28 line28 t28 1k
rline29 line29 t29 1k
rline30 line30 t30 1k
rline31 line31 t31 1k
rline32 line32 t32 1k
rline33 line33 t33 1k
rline34 line34 t34 1k
rline35 line35 t35 1k
rline36 line36 t36 1k
rline37 line37 t37 1k
rline38 line38 t38 1k
rline39 line39 t39 1k
rline40 line40 t40 1k
rline41 line41 t41 1k
rline42 line42 t42 1k
rline43 line43 t43 1k
rline44 line44 t44 1k
rline45 line45 t45 1k
rline46 line46 t46 1k
rline47 line47 t47 1k
rline48 line48 t48 1k
rline49 line49 t49 1k
rline50 line50 t50 1k
rline51 line51 t51 1k
rline52 line52 t52 1k
rline53 line53 t53 1k
rline54 line54 t54 1k
rline55 line55 t55 1k
rline56 line56 t56 1k
rline57 line57 t57 1k
rline58 line58 t58 1k
rline59 line59 t59 1k
rline60 line60 t60 1k
rline61 line61 t61 1k
rline62 line62 t62 1k
rline63 line63 t63 1k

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
