`timescale 1ns / 1ps

// the always-on cells and adc_ctrl with their ports as two ascending vectors,
// for ngspice's d_cosim
module adc_ctrl_cosim (
    input  [0:4]  in,
    output [0:11] out
);

  wire clk_logic, reset_n, hold_release, ramp_run;
  wire [6:0] code;

  // power-on reset
  // Icarus starts every flip-flop unknown. A deck that starts from the converter's settled
  // operating point with pd low has no pd edge to reset them, so the always-on cells see pd
  // high for the first 2 ns, as they would while the supply came up.
  logic power_on = 1'b1;
  initial #2 power_on = 1'b0;

  logic_always_on always_on (
      .clk(in[0]),
      .pd(in[2] | power_on),
      .hold_release(hold_release),
      .ramp_run(ramp_run),
      .clk_logic(clk_logic),
      .reset_n(reset_n),
      .hold_clear(out[2]),
      .ramp_reset(out[3])
  );

  adc_ctrl logic_under_test (
      .clk_logic(clk_logic),
      .reset_n(reset_n),
      .start(in[1]),
      .count_mode(in[3]),
      .cmp(in[4]),
      .divider_en(out[0]),
      .sample(out[1]),
      .hold_release(hold_release),
      .ramp_run(ramp_run),
      .done(out[4]),
      .code(code)
  );

  assign out[5]  = code[0];
  assign out[6]  = code[1];
  assign out[7]  = code[2];
  assign out[8]  = code[3];
  assign out[9]  = code[4];
  assign out[10] = code[5];
  assign out[11] = code[6];

endmodule
