/* a small synthesised netlist in the form that the stock flow's yosys writes, for tests/test_logic_spice.py */
module small(clk, d, q, y);
  input clk;
  wire clk;
  input [1:0] d;
  wire [1:0] d;
  output q;
  wire q;
  output y;
  wire y;
  wire _0_;
  sg13g2_nand2_1 _1_ (
    .A(d[0]),
    .B(d[1]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 \state[1]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0_),
    .Q(\state[1] ),
    .RESET_B(1'h1)
  );
  assign q = \state[1] ;
  assign y = _0_;
endmodule
