`timescale 1ns / 1ps

// kit cells on vdd_logic, placed by hand in circuit/logic_power.spice; this
// copy lets Icarus run them with adc_ctrl (tests/test_logic_power.py keeps
// the two alike)
module logic_always_on (
    input  logic clk,
    input  logic pd,
    input  logic hold_release,
    input  logic ramp_run,
    output logic clk_logic,
    output logic reset_n,
    output logic hold_clear,
    output logic ramp_reset
);

  logic pd_n;
  logic clk_n;
  logic reset_clock;
  logic reset_meta;
  logic reset_n_n;

  sg13g2_inv_1 pd_inverter (
      .Y(pd_n),
      .A(pd)
  );

  sg13g2_nand2_1 clock_gate (
      .Y(clk_n),
      .A(clk),
      .B(pd_n)
  );

  sg13g2_inv_1 clock_inverter (
      .Y(clk_logic),
      .A(clk_n)
  );

  // reset release on falling clock edges, away from the gated logic's edges
  // The synchroniser's clock stops once reset_n is high. reset_n_n falls just
  // after a rising edge of reset_clock, while clk is low and holds the NAND
  // output high, so the stop leaves no short pulse.
  sg13g2_nand3_1 reset_gate (
      .Y(reset_clock),
      .A(clk),
      .B(pd_n),
      .C(reset_n_n)
  );

  sg13g2_dfrbp_1 reset_first (
      .Q(reset_meta),
      .Q_N(),
      .CLK(reset_clock),
      .D(pd_n),
      .RESET_B(pd_n)
  );

  sg13g2_dfrbp_1 reset_second (
      .Q(reset_n),
      .Q_N(reset_n_n),
      .CLK(reset_clock),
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
