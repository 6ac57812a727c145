/* Small gate netlist in the form that Yosys writes */

module top(clk, d, q, tie, bus);
  wire _0_;
  wire _1_;
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  output tie;
  wire tie;
  output [1:0] bus;
  wire [1:0] bus;
  cell__inv_1 _2_ (
    .A(d),
    .Y(_0_)
  );
  cell__dff_1 \reg.state[0]  (
    .CLK(clk),
    .D(_0_),
    .Q(_1_),
    .Q_N()
  );
  cell__conb_1 _3_ (
    .HI(tie),
    .LO(bus[0])
  );
  cell__inv_1 _4_ (
    .A(_1_),
    .Y(bus[1])
  );
  cell__tap_1 TAP_1 ();
  assign q = _1_;
endmodule
