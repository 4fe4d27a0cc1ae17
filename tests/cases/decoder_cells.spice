* cut-down cell library in the layout of the kit's standard-cell netlist
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt sg13g2_nand2_1 Y A B
+ VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_tielo L_LO VDD VSS
XN0 L_LO VSS VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP1 L_HI net3 VDD VDD sg13_lv_pmos w=1.155u l=130.00n
.ends
.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n m=1
.ends
.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420.00n l=1.000u
.ends
* End of subcircuit definition.
.subckt sg13g2_fill_1 VDD VSS
.ends
* End of subcircuit definition.
.subckt sg13g2_fill_2 VDD VSS
* a comment only
.ends
