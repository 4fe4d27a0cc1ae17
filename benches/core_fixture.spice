* drawn core alone with the start-up's schematic, lines from the count through 1 kohm,
* core current read through a copy of the bank's pmos devices into a held node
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

* thermometer count as a voltage, each line driven through 1 kohm
vcount count 0 32
bline1 line1 0 v = v(vdd) * (v(count) > 0.5 ? 1 : 0)
rline1 line1 t1 1k
bline2 line2 0 v = v(vdd) * (v(count) > 1.5 ? 1 : 0)
rline2 line2 t2 1k
bline3 line3 0 v = v(vdd) * (v(count) > 2.5 ? 1 : 0)
rline3 line3 t3 1k
bline4 line4 0 v = v(vdd) * (v(count) > 3.5 ? 1 : 0)
rline4 line4 t4 1k
bline5 line5 0 v = v(vdd) * (v(count) > 4.5 ? 1 : 0)
rline5 line5 t5 1k
bline6 line6 0 v = v(vdd) * (v(count) > 5.5 ? 1 : 0)
rline6 line6 t6 1k
bline7 line7 0 v = v(vdd) * (v(count) > 6.5 ? 1 : 0)
rline7 line7 t7 1k
bline8 line8 0 v = v(vdd) * (v(count) > 7.5 ? 1 : 0)
rline8 line8 t8 1k
bline9 line9 0 v = v(vdd) * (v(count) > 8.5 ? 1 : 0)
rline9 line9 t9 1k
bline10 line10 0 v = v(vdd) * (v(count) > 9.5 ? 1 : 0)
rline10 line10 t10 1k
bline11 line11 0 v = v(vdd) * (v(count) > 10.5 ? 1 : 0)
rline11 line11 t11 1k
bline12 line12 0 v = v(vdd) * (v(count) > 11.5 ? 1 : 0)
rline12 line12 t12 1k
bline13 line13 0 v = v(vdd) * (v(count) > 12.5 ? 1 : 0)
rline13 line13 t13 1k
bline14 line14 0 v = v(vdd) * (v(count) > 13.5 ? 1 : 0)
rline14 line14 t14 1k
bline15 line15 0 v = v(vdd) * (v(count) > 14.5 ? 1 : 0)
rline15 line15 t15 1k
bline16 line16 0 v = v(vdd) * (v(count) > 15.5 ? 1 : 0)
rline16 line16 t16 1k
bline17 line17 0 v = v(vdd) * (v(count) > 16.5 ? 1 : 0)
rline17 line17 t17 1k
bline18 line18 0 v = v(vdd) * (v(count) > 17.5 ? 1 : 0)
rline18 line18 t18 1k
bline19 line19 0 v = v(vdd) * (v(count) > 18.5 ? 1 : 0)
rline19 line19 t19 1k
bline20 line20 0 v = v(vdd) * (v(count) > 19.5 ? 1 : 0)
rline20 line20 t20 1k
bline21 line21 0 v = v(vdd) * (v(count) > 20.5 ? 1 : 0)
rline21 line21 t21 1k
bline22 line22 0 v = v(vdd) * (v(count) > 21.5 ? 1 : 0)
rline22 line22 t22 1k
bline23 line23 0 v = v(vdd) * (v(count) > 22.5 ? 1 : 0)
rline23 line23 t23 1k
bline24 line24 0 v = v(vdd) * (v(count) > 23.5 ? 1 : 0)
rline24 line24 t24 1k
bline25 line25 0 v = v(vdd) * (v(count) > 24.5 ? 1 : 0)
rline25 line25 t25 1k
bline26 line26 0 v = v(vdd) * (v(count) > 25.5 ? 1 : 0)
rline26 line26 t26 1k
bline27 line27 0 v = v(vdd) * (v(count) > 26.5 ? 1 : 0)
rline27 line27 t27 1k
bline28 line28 0 v = v(vdd) * (v(count) > 27.5 ? 1 : 0)
rline28 line28 t28 1k
bline29 line29 0 v = v(vdd) * (v(count) > 28.5 ? 1 : 0)
rline29 line29 t29 1k
bline30 line30 0 v = v(vdd) * (v(count) > 29.5 ? 1 : 0)
rline30 line30 t30 1k
bline31 line31 0 v = v(vdd) * (v(count) > 30.5 ? 1 : 0)
rline31 line31 t31 1k
bline32 line32 0 v = v(vdd) * (v(count) > 31.5 ? 1 : 0)
rline32 line32 t32 1k
bline33 line33 0 v = v(vdd) * (v(count) > 32.5 ? 1 : 0)
rline33 line33 t33 1k
bline34 line34 0 v = v(vdd) * (v(count) > 33.5 ? 1 : 0)
rline34 line34 t34 1k
bline35 line35 0 v = v(vdd) * (v(count) > 34.5 ? 1 : 0)
rline35 line35 t35 1k
bline36 line36 0 v = v(vdd) * (v(count) > 35.5 ? 1 : 0)
rline36 line36 t36 1k
bline37 line37 0 v = v(vdd) * (v(count) > 36.5 ? 1 : 0)
rline37 line37 t37 1k
bline38 line38 0 v = v(vdd) * (v(count) > 37.5 ? 1 : 0)
rline38 line38 t38 1k
bline39 line39 0 v = v(vdd) * (v(count) > 38.5 ? 1 : 0)
rline39 line39 t39 1k
bline40 line40 0 v = v(vdd) * (v(count) > 39.5 ? 1 : 0)
rline40 line40 t40 1k
bline41 line41 0 v = v(vdd) * (v(count) > 40.5 ? 1 : 0)
rline41 line41 t41 1k
bline42 line42 0 v = v(vdd) * (v(count) > 41.5 ? 1 : 0)
rline42 line42 t42 1k
bline43 line43 0 v = v(vdd) * (v(count) > 42.5 ? 1 : 0)
rline43 line43 t43 1k
bline44 line44 0 v = v(vdd) * (v(count) > 43.5 ? 1 : 0)
rline44 line44 t44 1k
bline45 line45 0 v = v(vdd) * (v(count) > 44.5 ? 1 : 0)
rline45 line45 t45 1k
bline46 line46 0 v = v(vdd) * (v(count) > 45.5 ? 1 : 0)
rline46 line46 t46 1k
bline47 line47 0 v = v(vdd) * (v(count) > 46.5 ? 1 : 0)
rline47 line47 t47 1k
bline48 line48 0 v = v(vdd) * (v(count) > 47.5 ? 1 : 0)
rline48 line48 t48 1k
bline49 line49 0 v = v(vdd) * (v(count) > 48.5 ? 1 : 0)
rline49 line49 t49 1k
bline50 line50 0 v = v(vdd) * (v(count) > 49.5 ? 1 : 0)
rline50 line50 t50 1k
bline51 line51 0 v = v(vdd) * (v(count) > 50.5 ? 1 : 0)
rline51 line51 t51 1k
bline52 line52 0 v = v(vdd) * (v(count) > 51.5 ? 1 : 0)
rline52 line52 t52 1k
bline53 line53 0 v = v(vdd) * (v(count) > 52.5 ? 1 : 0)
rline53 line53 t53 1k
bline54 line54 0 v = v(vdd) * (v(count) > 53.5 ? 1 : 0)
rline54 line54 t54 1k
bline55 line55 0 v = v(vdd) * (v(count) > 54.5 ? 1 : 0)
rline55 line55 t55 1k
bline56 line56 0 v = v(vdd) * (v(count) > 55.5 ? 1 : 0)
rline56 line56 t56 1k
bline57 line57 0 v = v(vdd) * (v(count) > 56.5 ? 1 : 0)
rline57 line57 t57 1k
bline58 line58 0 v = v(vdd) * (v(count) > 57.5 ? 1 : 0)
rline58 line58 t58 1k
bline59 line59 0 v = v(vdd) * (v(count) > 58.5 ? 1 : 0)
rline59 line59 t59 1k
bline60 line60 0 v = v(vdd) * (v(count) > 59.5 ? 1 : 0)
rline60 line60 t60 1k
bline61 line61 0 v = v(vdd) * (v(count) > 60.5 ? 1 : 0)
rline61 line61 t61 1k
bline62 line62 0 v = v(vdd) * (v(count) > 61.5 ? 1 : 0)
rline62 line62 t62 1k
bline63 line63 0 v = v(vdd) * (v(count) > 62.5 ? 1 : 0)
rline63 line63 t63 1k
