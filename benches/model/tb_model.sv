// lapperiod model testbench
`timescale 1ns / 1ps

module tb_model;

  parameter real CSW = 1.25e-12;
  parameter real RATIO = 2.0 / 3.0;
  parameter real R_GATE = 100.0;
  parameter real R_ARRAY = 100.0;
  parameter real R_SERIES = 5.0e3;
  parameter real R_TAP = 100.0;
  parameter real R_LOOP = 0.0;
  parameter real R_UNIT = 50.0e3;
  parameter real VOS = 0.0;
  parameter real ALPHA = 0.5;
  parameter real F_TOP = 6.5e6;
  parameter real VDD = 1.8;
  parameter real RSENS = 300.0e3;
  parameter real RSTEP = 0.0;     // sensor after the step, 0 for none
  parameter real T_STEP_US = 0.0;
  parameter real T_STOP_US = 200.0;

  real vdd, vss, sens;
  logic en;
  logic [4:0] sel;
  logic out;

  lp_model #(
    .CSW(CSW), .RATIO(RATIO), .R_GATE(R_GATE), .R_ARRAY(R_ARRAY), .R_SERIES(R_SERIES), .R_TAP(R_TAP),
    .R_LOOP(R_LOOP), .R_UNIT(R_UNIT), .VOS(VOS), .ALPHA(ALPHA), .F_TOP(F_TOP)
  ) dut (
    .vdd(vdd), .vss(vss), .sens(sens), .en(en), .sel(sel), .out(out)
  );

  // report every rising edge of out
  always @(posedge out)
    $display("edge %0.6f", $realtime);

  initial begin
    vdd = VDD;
    vss = 0.0;
    sens = RSENS;
    sel = 5'b00001;
    en = 1'b0;

    // enable at 2 us as the transistor benches do
    #2000.0;
    en = 1'b1;

    // step the sensor
    if (RSTEP > 0.0) begin
      #(T_STEP_US * 1000.0 - 2000.0);
      sens = RSTEP;
      $display("step %0.6f", $realtime);
      #((T_STOP_US - T_STEP_US) * 1000.0);
    end else begin
      #(T_STOP_US * 1000.0 - 2000.0);
    end
    if (out === 1'bx)
      $display("error out unknown");
    $display("done %0.6f", $realtime);
    $finish;
  end

endmodule
