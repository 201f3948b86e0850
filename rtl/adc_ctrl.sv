`timescale 1ns / 1ps

module adc_ctrl (
    input  logic       clk,
    input  logic       start,
    input  logic       pd,
    input  logic       count_mode,
    input  logic       cmp,
    output logic       divider_en,
    output logic       sample,
    output logic       hold_clear,
    output logic       ramp_reset,
    output logic [6:0] code,
    output logic       done
);

  // first count of a conversion: 10 sample clocks, 1 reset clock, then the
  // ramp starts at -4 to remove two pre-ramp clocks and two synchroniser clocks
  localparam logic signed [7:0] FIRST_COUNT  = -8'sd15;
  localparam logic signed [7:0] SAMPLE_LAST  = -8'sd6;
  localparam logic signed [7:0] RESET_LAST   = -8'sd5;
  localparam logic signed [7:0] FULL_COUNT   = 8'sd127;

  logic clk_gate_n;
  logic clk_core;
  logic reset_n;

  logic start_meta, start_sync, start_last;
  logic cmp_rise_meta, cmp_rise_sync;
  logic cmp_fall_meta, cmp_fall_sync;
  logic running, ramping, half_mode, half_step, done_reg, start_seen;
  logic signed [7:0] count;

  logic seen_clear;
  logic stop;
  logic [7:0] half_count;

  // clock gate and driver
  // The raw clock meets pd in one static NAND2 and nowhere else, so a running
  // clock draws no current in power-down. Both cells are placed by hand: the
  // netlist gets no clock tree before the flow, and one strong inverter keeps
  // the clock edge short enough for the synchronisers' hold.
  assign reset_n = ~pd;

  sg13g2_nand2_1 clock_gate (
      .Y(clk_gate_n),
      .A(clk),
      .B(reset_n)
  );

  sg13g2_inv_8 clock_driver (
      .Y(clk_core),
      .A(clk_gate_n)
  );

  // start synchroniser
  always_ff @(posedge clk_core or negedge reset_n)
    if (!reset_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_last <= 1'b0;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
      start_last <= start_sync;
    end

  // comparator synchronisers, rising and falling clock edges
  always_ff @(posedge clk_core or negedge reset_n)
    if (!reset_n) begin
      cmp_rise_meta <= 1'b0;
      cmp_rise_sync <= 1'b0;
      cmp_fall_sync <= 1'b0;
    end else begin
      cmp_rise_meta <= cmp;
      cmp_rise_sync <= cmp_rise_meta;
      cmp_fall_sync <= cmp_fall_meta;
    end

  always_ff @(negedge clk_core or negedge reset_n)
    if (!reset_n) cmp_fall_meta <= 1'b0;
    else          cmp_fall_meta <= cmp;

  // done falls at the start edge
  // A flop clocked by start clears done at once, so a host that polls done
  // right after start never reads the previous result.
  assign seen_clear = running | pd;

  always_ff @(posedge start or posedge seen_clear)
    if (seen_clear) start_seen <= 1'b0;
    else            start_seen <= 1'b1;

  // sequence and count
  assign stop = ramping && (cmp_rise_sync || (half_mode && cmp_fall_sync));

  always_ff @(posedge clk_core or negedge reset_n)
    if (!reset_n) begin
      running    <= 1'b0;
      ramping    <= 1'b0;
      sample     <= 1'b0;
      divider_en <= 1'b0;
      half_mode  <= 1'b0;
      half_step  <= 1'b0;
      done_reg   <= 1'b0;
      count      <= 8'sd0;
    end else if (!running) begin
      if (ramping) begin
        ramping  <= 1'b0;
        done_reg <= 1'b1;
      end else if (start_sync && !start_last) begin
        running    <= 1'b1;
        sample     <= 1'b1;
        divider_en <= 1'b1;
        half_mode  <= count_mode;
        half_step  <= 1'b0;
        done_reg   <= 1'b0;
        count      <= FIRST_COUNT;
      end
    end else if (stop || (ramping && count == FULL_COUNT)) begin
      // done follows one clock later, so the code is settled when it rises
      running   <= 1'b0;
      half_step <= stop && !cmp_rise_sync;
    end else begin
      count <= count + 8'sd1;
      if (count == SAMPLE_LAST) sample <= 1'b0;
      if (count == RESET_LAST) begin
        divider_en <= 1'b0;
        ramping    <= 1'b1;
      end
    end

  // outputs
  assign hold_clear = ~running;
  assign ramp_reset = ~ramping;
  assign done       = done_reg & ~start_seen;
  assign half_count = {count[6:0], 1'b1} + {7'd0, half_step};

  always_comb
    if (half_mode)     code = half_count[6:0];
    else if (count[7]) code = 7'd0;
    else               code = count[6:0];

endmodule
