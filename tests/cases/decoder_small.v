/* shaped like the synthesised decoder netlist */

module small(code, therm);
  input [1:0] code;
  wire [1:0] code;
  output [3:0] therm;
  wire [3:0] therm;
  wire _0_;
  sg13g2_inv_1 _1_ (
    .A(code[1]),
    .Y(_0_)
  );
  sg13g2_nand2_1 _2_ (
    .A(_0_),
    .B(code[0]),
    .Y(therm[0])
  );
  sg13g2_inv_1 _3_ (
    .A(_0_),
    .Y(therm[1])
  );
  sg13g2_tielo \low[0]  (
    .L_LO(therm[3])
  );
  // buffer removed by synthesis
  assign therm[2] = code[0];
endmodule
