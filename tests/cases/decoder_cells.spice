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
