// lapperiod real-number model
`timescale 1ns / 1ps

module lp_model #(
  parameter real CSW       = 1.25e-12, // switched capacitor, F
  parameter real RATIO     = 2.0 / 3.0, // divider tap vcm / vdd
  parameter real R_GATE    = 100.0,    // pad or ladder gate at vcm, ohm
  parameter real R_ARRAY   = 100.0,    // bench array switch in series with sens, ohm
  parameter real R_SERIES  = 5.0e3,    // series resistor of the pad path only, ohm
  parameter real R_TAP     = 100.0,    // tap switch in series with the ladder, ohm
  parameter real R_LOOP    = 0.0,      // integrator tracking less summing-node recovery, ohm
  parameter real R_UNIT    = 50.0e3,   // ladder unit at the corner, ohm
  parameter real VOS       = 0.0,      // integrator input offset, V
  parameter real ALPHA     = 0.5,      // share of a period error removed each cycle
  parameter real F_TOP     = 6.5e6,    // oscillator at the lower rail of vctl, Hz
  parameter real F_FLOOR   = 60.0e3,   // below this the oscillator counts as stopped, Hz
  parameter real T_START   = 1.0e-6,   // bias and integrator start after en, s
  parameter real R_OPEN    = 1.0e9     // sens at or above this draws no current, ohm
) (
  input  real        vdd,
  input  real        vss,
  input  real        sens,  // sensor resistance at the pad, ohm
  input  logic       en,
  input  logic [4:0] sel,
  output logic       out
);

  localparam real POLL_NS = 1000.0;

  real period;  // oscillator period now, s
  real target;  // oscillator period at charge balance, s

  // conductance of the selected paths into sum
  function automatic real path_conductance();
    real conductance;
    conductance = 0.0;
    if (sel[0] && sens < R_OPEN && sens >= 0.0)
      conductance += 1.0 / (sens + R_ARRAY + R_SERIES + R_GATE + R_LOOP);
    for (int tap = 1; tap <= 4; tap++)
      if (sel[tap])
        conductance += 1.0 / (R_UNIT * (2.0 ** tap) + R_TAP + R_GATE + R_LOOP);
    return conductance;
  endfunction

  // balance Csw (vcm + Vos) against the sensor current, 0 when stopped
  function automatic real balance_period();
    real supply, vcm, conductance, current, t_osc;
    supply = vdd - vss;
    vcm = RATIO * supply;
    conductance = path_conductance();
    current = (supply - vcm - VOS) * conductance;
    if (current <= 0.0)
      return 0.0;
    t_osc = CSW * (vcm + VOS) / current;
    if (t_osc > 1.0 / F_FLOOR)
      return 0.0;
    if (t_osc < 1.0 / F_TOP)
      t_osc = 1.0 / F_TOP;
    return t_osc;
  endfunction

  // oscillator, divided by two at out
  always begin : loop
    out = 1'b0;
    period = 0.0;
    wait (en === 1'b1);
    #(T_START * 1.0e9);

    while (en === 1'b1) begin
      target = balance_period();

      // wait for current while the oscillator is stopped
      if (target == 0.0) begin
        period = 0.0;
        #(POLL_NS);
      end else begin
        // start at the top frequency, then approach by ALPHA each cycle
        if (period == 0.0)
          period = 1.0 / F_TOP;
        else
          period = period + ALPHA * (target - period);
        #(period * 1.0e9);
        out = ~out;
      end
    end
  end

  // power down on en low at once
  always @(negedge en) begin
    disable loop;
    out = 1'b0;
  end

endmodule
