`timescale 1ns / 1ps

module adc_ctrl (
    input  logic       clk_n,
    input  logic       reset_n,
    input  logic       start,
    input  logic       count_mode,
    input  logic       cmp,
    output logic       divider_en,
    output logic       sample,
    output logic       hold_release,
    output logic       ramp_run,
    output logic [6:0] code,
    output logic       done
);

  // counts: 8 sample clocks after the start synchroniser, 1 reset clock, then
  // the ramp is released at -16, which removes 14 pre-ramp clocks and the
  // comparator synchroniser's 2 clocks
  localparam logic signed [7:0] FIRST_COUNT = -8'sd25;
  localparam logic signed [7:0] SAMPLE_LAST = -8'sd18;
  localparam logic signed [7:0] RESET_LAST  = -8'sd17;
  localparam logic signed [7:0] FULL_COUNT  = 8'sd127;

  // clocks from reset release to the first sample phase, for the mirror to settle
  localparam int WAKE = 80;
  localparam logic signed [7:0] WAKE_FIRST = 1 - WAKE;

  logic clk_core;

  logic start_seen, sample_end, sample_open;
  logic start_meta, start_sync;
  logic cmp_rise_meta, cmp_rise_sync;
  logic cmp_fall_meta, cmp_fall_sync;
  logic awake, running, ramping, dividing, half_mode, half_step, done_reg;
  logic signed [7:0] count;

  logic seen_clear;
  logic stop;
  logic [7:0] half_count;

  // clock root
  // The flow's clock tree synthesis copies this inverter next to every
  // flip-flop and drives the copies from its buffer tree, so it is the
  // smallest inverter. An inv_8 here, copied 24 times, drew 1.9 pC a clock.
  sg13g2_inv_1 clock_driver (
      .Y(clk_core),
      .A(clk_n)
  );

  // start capture
  // A flop clocked by start opens the sample phase and clears done at the
  // edge itself, so the synchroniser's clocks count as sample clocks and a
  // start near the end of a conversion never shows the old code as done. It
  // is held until the sample phase ends, so a start of any length or phase
  // is taken exactly once. A start within the wake time is held here, and
  // the sample phase opens when the wake count ends.
  assign seen_clear  = sample_end | ~reset_n;
  assign sample_open = start_seen & awake;

  always_ff @(posedge start or posedge seen_clear)
    if (seen_clear) start_seen <= 1'b0;
    else            start_seen <= 1'b1;

  always_ff @(posedge clk_core or negedge reset_n)
    if (!reset_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
    end else begin
      start_meta <= sample_open;
      start_sync <= start_meta;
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

  // sequence and count
  assign stop = ramping && (cmp_rise_sync || (half_mode && cmp_fall_sync));

  always_ff @(posedge clk_core or negedge reset_n)
    if (!reset_n) begin
      awake      <= 1'b0;
      running    <= 1'b0;
      ramping    <= 1'b0;
      dividing   <= 1'b0;
      sample_end <= 1'b0;
      half_mode  <= 1'b0;
      half_step  <= 1'b0;
      done_reg   <= 1'b0;
      count      <= WAKE_FIRST;
    end else begin
      sample_end <= 1'b0;
      // wake count
      // The count runs up from 1 - WAKE and stops at 0, so the code reads 0
      // throughout, and awake rises on the clock after it.
      if (!awake) begin
        if (count[7]) count <= count + 8'sd1;
        else          awake <= 1'b1;
      end else if (!running) begin
        if (ramping) begin
          ramping  <= 1'b0;
          done_reg <= 1'b1;
        end else if (start_sync) begin
          running   <= 1'b1;
          dividing  <= 1'b1;
          half_mode <= count_mode;
          half_step <= 1'b0;
          done_reg  <= 1'b0;
          count     <= FIRST_COUNT;
        end
      end else if (stop) begin
        // done follows one clock later, so the code is settled when it rises
        running   <= 1'b0;
        half_step <= !cmp_rise_sync;
      end else begin
        count <= count + 8'sd1;
        // without a comparator edge the counter stops as it reaches 127
        if (ramping && count == FULL_COUNT - 8'sd1) running <= 1'b0;
        if (count == SAMPLE_LAST) sample_end <= 1'b1;
        if (count == RESET_LAST) begin
          dividing <= 1'b0;
          ramping  <= 1'b1;
        end
      end
    end

  // outputs, every one low while idle or reset
  // hold_release and ramp_run are inverted on the always-on rail, because a
  // gated output clamped high would forward-bias its driver's drain into the
  // unpowered n-well.
  assign sample       = sample_open;
  assign divider_en   = sample_open | dividing;
  assign hold_release = sample_open | running;
  assign ramp_run     = ramping;
  assign done         = done_reg & ~start_seen;
  assign half_count   = {count[6:0], 1'b1} + {7'd0, half_step};

  always_comb
    if (half_mode)     code = half_count[6:0];
    else if (count[7]) code = 7'd0;
    else               code = count[6:0];

endmodule
