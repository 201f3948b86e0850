`timescale 1ns / 1ps

// adc_ctrl with its ports as two ascending vectors, for ngspice's d_cosim
module adc_ctrl_cosim (
    input  [0:4]  in,
    output [0:11] out
);

  wire [6:0] code;

  adc_ctrl logic_under_test (
      .clk(in[0]),
      .start(in[1]),
      .pd(in[2]),
      .count_mode(in[3]),
      .cmp(in[4]),
      .divider_en(out[0]),
      .sample(out[1]),
      .hold_clear(out[2]),
      .ramp_reset(out[3]),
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
