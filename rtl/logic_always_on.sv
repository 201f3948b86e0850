`timescale 1ns / 1ps

// kit cells on vdd_logic, placed by hand in circuit/logic_power.spice; this
// copy lets Icarus run them with adc_ctrl (tests/test_logic_power.py keeps
// the two alike)
module logic_always_on (
    input  logic clk,
    input  logic pd,
    input  logic hold_release,
    input  logic ramp_run,
    output logic clk_n,
    output logic reset_n,
    output logic hold_clear,
    output logic ramp_reset
);

  logic pd_n;
  logic reset_meta;

  sg13g2_inv_1 pd_inverter (
      .Y(pd_n),
      .A(pd)
  );

  sg13g2_nand2_1 clock_gate (
      .Y(clk_n),
      .A(clk),
      .B(pd_n)
  );

  // reset release on falling clock edges, away from the gated logic's edges
  sg13g2_dfrbp_1 reset_first (
      .Q(reset_meta),
      .Q_N(),
      .CLK(clk_n),
      .D(pd_n),
      .RESET_B(pd_n)
  );

  sg13g2_dfrbp_1 reset_second (
      .Q(reset_n),
      .Q_N(),
      .CLK(clk_n),
      .D(reset_meta),
      .RESET_B(pd_n)
  );

  sg13g2_inv_1 hold_inverter (
      .Y(hold_clear),
      .A(hold_release)
  );

  sg13g2_inv_1 ramp_inverter (
      .Y(ramp_reset),
      .A(ramp_run)
  );

endmodule
