/* shaped like the routed decoder netlist written with its supply pins */

module small (VSS,
    VDD,
    code,
    therm);
 inout VSS;
 inout VDD;
 input [1:0] code;
 output [3:0] therm;

 wire _0_;
 wire net5;
 wire net;

 sg13g2_fill_1 FILLER_0_0 (.VDD(VDD),
    .VSS(VSS));
 sg13g2_fill_2 FILLER_0_3 (.VDD(VDD),
    .VSS(VSS));
 sg13g2_fill_1 FILLER_1_0 (.VDD(VDD),
    .VSS(VSS));
 sg13g2_decap_4 DECAP_1_2 (.VDD(VDD),
    .VSS(VSS));
 sg13g2_inv_1 _1_ (.A(code[1]),
    .Y(_0_),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_buf_1 fanout5 (.A(code[0]),
    .X(net5),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_nand2_1 _2_ (.A(_0_),
    .B(net5),
    .Y(therm[0]),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_inv_1 _3_ (.A(_0_),
    .Y(therm[1]),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_buf_1 _4_ (.A(net5),
    .X(therm[2]),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_antennanp ANTENNA_1 (.A(code[1]),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_tielo small (.L_LO(net),
    .VDD(VDD),
    .VSS(VSS));
 assign therm[3] = net;
endmodule
