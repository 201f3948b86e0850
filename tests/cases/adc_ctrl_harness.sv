`timescale 1ns / 1ps

// adc_ctrl on its gated rail with the always-on cells and the output clamps
module adc_ctrl_harness (
    input  logic       clk,
    input  logic       pd,
    input  logic       start,
    input  logic       count_mode,
    input  logic       cmp,
    output wire        divider_en,
    output wire        sample,
    output wire        hold_clear,
    output wire        ramp_reset,
    output wire  [6:0] code,
    output wire        done
);

  wire clk_logic, reset_n, hold_release, ramp_run;
  wire gated_divider_en, gated_sample, gated_hold_release, gated_ramp_run, gated_done;
  wire [6:0] gated_code;

  logic_always_on always_on (.*);

  adc_ctrl dut (
      .clk_logic(clk_logic),
      .reset_n(reset_n),
      .start(start),
      .count_mode(count_mode),
      .cmp(cmp),
      .divider_en(gated_divider_en),
      .sample(gated_sample),
      .hold_release(gated_hold_release),
      .ramp_run(gated_ramp_run),
      .code(gated_code),
      .done(gated_done)
  );

  // output clamps, on in power-down
  assign divider_en   = pd ? 1'b0 : gated_divider_en;
  assign hold_release = pd ? 1'b0 : gated_hold_release;
  assign ramp_run     = pd ? 1'b0 : gated_ramp_run;
  assign sample       = pd ? 1'b0 : gated_sample;
  assign code         = pd ? 7'd0 : gated_code;
  assign done         = pd ? 1'b0 : gated_done;

  // gated rail off in power-down
  // Every gated flip-flop is made unknown and its reset input floats while pd
  // is high, so the first clocks after pd falls start from an unknown state.
  // Registers of the rtl are held unknown until pd falls.
  always @(posedge pd) begin
    force dut.reset_n = 1'bx;
    `include "power_loss.svh"
  end

  always @(negedge pd) begin
    `include "power_return.svh"
    release dut.reset_n;
  end

  // rising edges of the main gated clock
  int main_edges = 0;

  always @(dut.main_gate.GCLK)
    if (dut.main_gate.GCLK === 1'b1) main_edges++;

endmodule
