* geometric trim string, vss end first: unit k = step * rbase * (1 + step)**(63 - k)
.subckt trim_array top vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
* rbase centres the untrimmed output of slow_cold and fast_hot between the two ends, 6 counts from each
.param step=0.017 rbase=1.75e6
* rhigh at w = 0.5 um: 3238 ohm per um of length plus 320 ohm of heads, typical
.param rpermicron=3238 rheads=320
.param runit=step*rbase

* graded units, each bypassed by its line
* switches: 1.5/0.13 keeps ron under 550 ohm at ss, 1.1 V, 0 C with the least gate area
xu1 vss n1 vss rhigh w=0.5u l={(runit*pow(1+step,62)-rheads)/rpermicron*1u}
xs1 vss t1 n1 vss sg13_lv_nmos w=1.5u l=0.13u
xu2 n1 n2 vss rhigh w=0.5u l={(runit*pow(1+step,61)-rheads)/rpermicron*1u}
xs2 n1 t2 n2 vss sg13_lv_nmos w=1.5u l=0.13u
xu3 n2 n3 vss rhigh w=0.5u l={(runit*pow(1+step,60)-rheads)/rpermicron*1u}
xs3 n2 t3 n3 vss sg13_lv_nmos w=1.5u l=0.13u
xu4 n3 n4 vss rhigh w=0.5u l={(runit*pow(1+step,59)-rheads)/rpermicron*1u}
xs4 n3 t4 n4 vss sg13_lv_nmos w=1.5u l=0.13u
xu5 n4 n5 vss rhigh w=0.5u l={(runit*pow(1+step,58)-rheads)/rpermicron*1u}
xs5 n4 t5 n5 vss sg13_lv_nmos w=1.5u l=0.13u
xu6 n5 n6 vss rhigh w=0.5u l={(runit*pow(1+step,57)-rheads)/rpermicron*1u}
xs6 n5 t6 n6 vss sg13_lv_nmos w=1.5u l=0.13u
xu7 n6 n7 vss rhigh w=0.5u l={(runit*pow(1+step,56)-rheads)/rpermicron*1u}
xs7 n6 t7 n7 vss sg13_lv_nmos w=1.5u l=0.13u
xu8 n7 n8 vss rhigh w=0.5u l={(runit*pow(1+step,55)-rheads)/rpermicron*1u}
xs8 n7 t8 n8 vss sg13_lv_nmos w=1.5u l=0.13u
xu9 n8 n9 vss rhigh w=0.5u l={(runit*pow(1+step,54)-rheads)/rpermicron*1u}
xs9 n8 t9 n9 vss sg13_lv_nmos w=1.5u l=0.13u
xu10 n9 n10 vss rhigh w=0.5u l={(runit*pow(1+step,53)-rheads)/rpermicron*1u}
xs10 n9 t10 n10 vss sg13_lv_nmos w=1.5u l=0.13u
xu11 n10 n11 vss rhigh w=0.5u l={(runit*pow(1+step,52)-rheads)/rpermicron*1u}
xs11 n10 t11 n11 vss sg13_lv_nmos w=1.5u l=0.13u
xu12 n11 n12 vss rhigh w=0.5u l={(runit*pow(1+step,51)-rheads)/rpermicron*1u}
xs12 n11 t12 n12 vss sg13_lv_nmos w=1.5u l=0.13u
xu13 n12 n13 vss rhigh w=0.5u l={(runit*pow(1+step,50)-rheads)/rpermicron*1u}
xs13 n12 t13 n13 vss sg13_lv_nmos w=1.5u l=0.13u
xu14 n13 n14 vss rhigh w=0.5u l={(runit*pow(1+step,49)-rheads)/rpermicron*1u}
xs14 n13 t14 n14 vss sg13_lv_nmos w=1.5u l=0.13u
xu15 n14 n15 vss rhigh w=0.5u l={(runit*pow(1+step,48)-rheads)/rpermicron*1u}
xs15 n14 t15 n15 vss sg13_lv_nmos w=1.5u l=0.13u
xu16 n15 n16 vss rhigh w=0.5u l={(runit*pow(1+step,47)-rheads)/rpermicron*1u}
xs16 n15 t16 n16 vss sg13_lv_nmos w=1.5u l=0.13u
xu17 n16 n17 vss rhigh w=0.5u l={(runit*pow(1+step,46)-rheads)/rpermicron*1u}
xs17 n16 t17 n17 vss sg13_lv_nmos w=1.5u l=0.13u
xu18 n17 n18 vss rhigh w=0.5u l={(runit*pow(1+step,45)-rheads)/rpermicron*1u}
xs18 n17 t18 n18 vss sg13_lv_nmos w=1.5u l=0.13u
xu19 n18 n19 vss rhigh w=0.5u l={(runit*pow(1+step,44)-rheads)/rpermicron*1u}
xs19 n18 t19 n19 vss sg13_lv_nmos w=1.5u l=0.13u
xu20 n19 n20 vss rhigh w=0.5u l={(runit*pow(1+step,43)-rheads)/rpermicron*1u}
xs20 n19 t20 n20 vss sg13_lv_nmos w=1.5u l=0.13u
xu21 n20 n21 vss rhigh w=0.5u l={(runit*pow(1+step,42)-rheads)/rpermicron*1u}
xs21 n20 t21 n21 vss sg13_lv_nmos w=1.5u l=0.13u
xu22 n21 n22 vss rhigh w=0.5u l={(runit*pow(1+step,41)-rheads)/rpermicron*1u}
xs22 n21 t22 n22 vss sg13_lv_nmos w=1.5u l=0.13u
xu23 n22 n23 vss rhigh w=0.5u l={(runit*pow(1+step,40)-rheads)/rpermicron*1u}
xs23 n22 t23 n23 vss sg13_lv_nmos w=1.5u l=0.13u
xu24 n23 n24 vss rhigh w=0.5u l={(runit*pow(1+step,39)-rheads)/rpermicron*1u}
xs24 n23 t24 n24 vss sg13_lv_nmos w=1.5u l=0.13u
xu25 n24 n25 vss rhigh w=0.5u l={(runit*pow(1+step,38)-rheads)/rpermicron*1u}
xs25 n24 t25 n25 vss sg13_lv_nmos w=1.5u l=0.13u
xu26 n25 n26 vss rhigh w=0.5u l={(runit*pow(1+step,37)-rheads)/rpermicron*1u}
xs26 n25 t26 n26 vss sg13_lv_nmos w=1.5u l=0.13u
xu27 n26 n27 vss rhigh w=0.5u l={(runit*pow(1+step,36)-rheads)/rpermicron*1u}
xs27 n26 t27 n27 vss sg13_lv_nmos w=1.5u l=0.13u
xu28 n27 n28 vss rhigh w=0.5u l={(runit*pow(1+step,35)-rheads)/rpermicron*1u}
xs28 n27 t28 n28 vss sg13_lv_nmos w=1.5u l=0.13u
xu29 n28 n29 vss rhigh w=0.5u l={(runit*pow(1+step,34)-rheads)/rpermicron*1u}
xs29 n28 t29 n29 vss sg13_lv_nmos w=1.5u l=0.13u
xu30 n29 n30 vss rhigh w=0.5u l={(runit*pow(1+step,33)-rheads)/rpermicron*1u}
xs30 n29 t30 n30 vss sg13_lv_nmos w=1.5u l=0.13u
xu31 n30 n31 vss rhigh w=0.5u l={(runit*pow(1+step,32)-rheads)/rpermicron*1u}
xs31 n30 t31 n31 vss sg13_lv_nmos w=1.5u l=0.13u
xu32 n31 n32 vss rhigh w=0.5u l={(runit*pow(1+step,31)-rheads)/rpermicron*1u}
xs32 n31 t32 n32 vss sg13_lv_nmos w=1.5u l=0.13u
xu33 n32 n33 vss rhigh w=0.5u l={(runit*pow(1+step,30)-rheads)/rpermicron*1u}
xs33 n32 t33 n33 vss sg13_lv_nmos w=1.5u l=0.13u
xu34 n33 n34 vss rhigh w=0.5u l={(runit*pow(1+step,29)-rheads)/rpermicron*1u}
xs34 n33 t34 n34 vss sg13_lv_nmos w=1.5u l=0.13u
xu35 n34 n35 vss rhigh w=0.5u l={(runit*pow(1+step,28)-rheads)/rpermicron*1u}
xs35 n34 t35 n35 vss sg13_lv_nmos w=1.5u l=0.13u
xu36 n35 n36 vss rhigh w=0.5u l={(runit*pow(1+step,27)-rheads)/rpermicron*1u}
xs36 n35 t36 n36 vss sg13_lv_nmos w=1.5u l=0.13u
xu37 n36 n37 vss rhigh w=0.5u l={(runit*pow(1+step,26)-rheads)/rpermicron*1u}
xs37 n36 t37 n37 vss sg13_lv_nmos w=1.5u l=0.13u
xu38 n37 n38 vss rhigh w=0.5u l={(runit*pow(1+step,25)-rheads)/rpermicron*1u}
xs38 n37 t38 n38 vss sg13_lv_nmos w=1.5u l=0.13u
xu39 n38 n39 vss rhigh w=0.5u l={(runit*pow(1+step,24)-rheads)/rpermicron*1u}
xs39 n38 t39 n39 vss sg13_lv_nmos w=1.5u l=0.13u
xu40 n39 n40 vss rhigh w=0.5u l={(runit*pow(1+step,23)-rheads)/rpermicron*1u}
xs40 n39 t40 n40 vss sg13_lv_nmos w=1.5u l=0.13u
xu41 n40 n41 vss rhigh w=0.5u l={(runit*pow(1+step,22)-rheads)/rpermicron*1u}
xs41 n40 t41 n41 vss sg13_lv_nmos w=1.5u l=0.13u
xu42 n41 n42 vss rhigh w=0.5u l={(runit*pow(1+step,21)-rheads)/rpermicron*1u}
xs42 n41 t42 n42 vss sg13_lv_nmos w=1.5u l=0.13u
xu43 n42 n43 vss rhigh w=0.5u l={(runit*pow(1+step,20)-rheads)/rpermicron*1u}
xs43 n42 t43 n43 vss sg13_lv_nmos w=1.5u l=0.13u
xu44 n43 n44 vss rhigh w=0.5u l={(runit*pow(1+step,19)-rheads)/rpermicron*1u}
xs44 n43 t44 n44 vss sg13_lv_nmos w=1.5u l=0.13u
xu45 n44 n45 vss rhigh w=0.5u l={(runit*pow(1+step,18)-rheads)/rpermicron*1u}
xs45 n44 t45 n45 vss sg13_lv_nmos w=1.5u l=0.13u
xu46 n45 n46 vss rhigh w=0.5u l={(runit*pow(1+step,17)-rheads)/rpermicron*1u}
xs46 n45 t46 n46 vss sg13_lv_nmos w=1.5u l=0.13u
xu47 n46 n47 vss rhigh w=0.5u l={(runit*pow(1+step,16)-rheads)/rpermicron*1u}
xs47 n46 t47 n47 vss sg13_lv_nmos w=1.5u l=0.13u
xu48 n47 n48 vss rhigh w=0.5u l={(runit*pow(1+step,15)-rheads)/rpermicron*1u}
xs48 n47 t48 n48 vss sg13_lv_nmos w=1.5u l=0.13u
xu49 n48 n49 vss rhigh w=0.5u l={(runit*pow(1+step,14)-rheads)/rpermicron*1u}
xs49 n48 t49 n49 vss sg13_lv_nmos w=1.5u l=0.13u
xu50 n49 n50 vss rhigh w=0.5u l={(runit*pow(1+step,13)-rheads)/rpermicron*1u}
xs50 n49 t50 n50 vss sg13_lv_nmos w=1.5u l=0.13u
xu51 n50 n51 vss rhigh w=0.5u l={(runit*pow(1+step,12)-rheads)/rpermicron*1u}
xs51 n50 t51 n51 vss sg13_lv_nmos w=1.5u l=0.13u
xu52 n51 n52 vss rhigh w=0.5u l={(runit*pow(1+step,11)-rheads)/rpermicron*1u}
xs52 n51 t52 n52 vss sg13_lv_nmos w=1.5u l=0.13u
xu53 n52 n53 vss rhigh w=0.5u l={(runit*pow(1+step,10)-rheads)/rpermicron*1u}
xs53 n52 t53 n53 vss sg13_lv_nmos w=1.5u l=0.13u
xu54 n53 n54 vss rhigh w=0.5u l={(runit*pow(1+step,9)-rheads)/rpermicron*1u}
xs54 n53 t54 n54 vss sg13_lv_nmos w=1.5u l=0.13u
xu55 n54 n55 vss rhigh w=0.5u l={(runit*pow(1+step,8)-rheads)/rpermicron*1u}
xs55 n54 t55 n55 vss sg13_lv_nmos w=1.5u l=0.13u
xu56 n55 n56 vss rhigh w=0.5u l={(runit*pow(1+step,7)-rheads)/rpermicron*1u}
xs56 n55 t56 n56 vss sg13_lv_nmos w=1.5u l=0.13u
xu57 n56 n57 vss rhigh w=0.5u l={(runit*pow(1+step,6)-rheads)/rpermicron*1u}
xs57 n56 t57 n57 vss sg13_lv_nmos w=1.5u l=0.13u
xu58 n57 n58 vss rhigh w=0.5u l={(runit*pow(1+step,5)-rheads)/rpermicron*1u}
xs58 n57 t58 n58 vss sg13_lv_nmos w=1.5u l=0.13u
xu59 n58 n59 vss rhigh w=0.5u l={(runit*pow(1+step,4)-rheads)/rpermicron*1u}
xs59 n58 t59 n59 vss sg13_lv_nmos w=1.5u l=0.13u
xu60 n59 n60 vss rhigh w=0.5u l={(runit*pow(1+step,3)-rheads)/rpermicron*1u}
xs60 n59 t60 n60 vss sg13_lv_nmos w=1.5u l=0.13u
xu61 n60 n61 vss rhigh w=0.5u l={(runit*pow(1+step,2)-rheads)/rpermicron*1u}
xs61 n60 t61 n61 vss sg13_lv_nmos w=1.5u l=0.13u
xu62 n61 n62 vss rhigh w=0.5u l={(runit*pow(1+step,1)-rheads)/rpermicron*1u}
xs62 n61 t62 n62 vss sg13_lv_nmos w=1.5u l=0.13u
xu63 n62 n63 vss rhigh w=0.5u l={(runit*pow(1+step,0)-rheads)/rpermicron*1u}
xs63 n62 t63 n63 vss sg13_lv_nmos w=1.5u l=0.13u

* base in 20 equal bars for the layout
.param lbase={(rbase/20-rheads)/rpermicron*1u}
xb1 n63 b1 vss rhigh w=0.5u l={lbase}
xb2 b1 b2 vss rhigh w=0.5u l={lbase}
xb3 b2 b3 vss rhigh w=0.5u l={lbase}
xb4 b3 b4 vss rhigh w=0.5u l={lbase}
xb5 b4 b5 vss rhigh w=0.5u l={lbase}
xb6 b5 b6 vss rhigh w=0.5u l={lbase}
xb7 b6 b7 vss rhigh w=0.5u l={lbase}
xb8 b7 b8 vss rhigh w=0.5u l={lbase}
xb9 b8 b9 vss rhigh w=0.5u l={lbase}
xb10 b9 b10 vss rhigh w=0.5u l={lbase}
xb11 b10 b11 vss rhigh w=0.5u l={lbase}
xb12 b11 b12 vss rhigh w=0.5u l={lbase}
xb13 b12 b13 vss rhigh w=0.5u l={lbase}
xb14 b13 b14 vss rhigh w=0.5u l={lbase}
xb15 b14 b15 vss rhigh w=0.5u l={lbase}
xb16 b15 b16 vss rhigh w=0.5u l={lbase}
xb17 b16 b17 vss rhigh w=0.5u l={lbase}
xb18 b17 b18 vss rhigh w=0.5u l={lbase}
xb19 b18 b19 vss rhigh w=0.5u l={lbase}
xb20 b19 top vss rhigh w=0.5u l={lbase}
.ends trim_array
