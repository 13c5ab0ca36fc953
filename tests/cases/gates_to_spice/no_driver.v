/* Small netlist in the form Yosys writes */

module small(CLK, RST_N, SEL, Q, COPY, LOW);
  wire _0_;
  wire _1_;
  wire [1:0] state;
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input [2:0] SEL;
  wire [2:0] SEL;
  output Q;
  wire Q;
  output COPY;
  wire COPY;
  output LOW;
  wire LOW;
  sg13g2_nand2_1 _2_ (
    .B(SEL[2]),
    .Y(_0_),
    .A(SEL[0])
  );
  sg13g2_dfrbp_1 _3_ (
    .RESET_B(RST_N),
    .D(_1_),
    .CLK(CLK),
    .Q_N(),
    .Q(state[1])
  );
  sg13g2_inv_1 _4_ (
    .Y(_1_),
    .A(_0_)
  );
  sg13g2_tielo _5_ (
    .L_LO(LOW)
  );
  assign COPY = SEL[1];
endmodule
