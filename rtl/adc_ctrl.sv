`timescale 1ns / 1ps

module adc_ctrl (
    input  logic       clk_logic,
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

  logic clk_main, clk_start, clk_sequence, clk_lower, clk_upper, clk_fall;
  logic run_clock, start_changes, sequence_changes, lower_changes, upper_changes, fall_clock;

  logic start_seen, sample_open, seen_clear;
  logic start_meta, start_sync;
  logic cmp_rise_meta, cmp_rise_sync;
  logic cmp_fall_meta, cmp_fall_sync;
  logic awake, running, ramping, dividing, sample_end, half_mode, half_step, done_reg;
  logic signed [7:0] count;

  logic start_meta_next, start_sync_next;
  logic awake_next, running_next, ramping_next, dividing_next, sample_end_next;
  logic half_mode_next, half_step_next, done_next;
  logic signed [7:0] count_next;

  logic stop;
  logic [7:0] half_count;

  // clock gates
  // The main gate runs from a start edge until done has risen and through the
  // wake count, and stops in reset and in idle. The main and start gates'
  // enables follow start_seen, which is asynchronous, so these two are latched
  // gates, whose latches can resolve late. On such an edge only start_meta has
  // an input that differs from its state, and it is the first stage of a
  // synchroniser.
  //
  // The other groups are gated by an OR gate, which holds its clock high while
  // the group keeps its state. Their enables come from registers of the rising
  // edge alone, so they settle early in the high half of the main clock, where
  // the OR gate passes no edge. An OR gate draws less than a latched gate on
  // the clocks that it stops.
  assign run_clock = reset_n & (~awake | running | start_changes | sequence_changes);

  sg13g2_lgcp_1 main_gate (
      .GCLK(clk_main),
      .CLK(clk_logic),
      .GATE(run_clock)
  );

  sg13g2_lgcp_1 start_gate (
      .GCLK(clk_start),
      .CLK(clk_main),
      .GATE(start_changes)
  );

  sg13g2_or2_1 sequence_gate (
      .X(clk_sequence),
      .A(clk_main),
      .B(~sequence_changes)
  );

  sg13g2_or2_1 lower_gate (
      .X(clk_lower),
      .A(clk_main),
      .B(~lower_changes)
  );

  sg13g2_or2_1 upper_gate (
      .X(clk_upper),
      .A(clk_main),
      .B(~upper_changes)
  );

  sg13g2_or2_1 fall_gate (
      .X(clk_fall),
      .A(clk_main),
      .B(~fall_clock)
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

  // comparator synchronisers, rising and falling clock edges
  // the falling pair runs in count mode only
  assign fall_clock = running & half_mode;

  always_ff @(posedge clk_main or negedge reset_n)
    if (!reset_n) begin
      cmp_rise_meta <= 1'b0;
      cmp_rise_sync <= 1'b0;
    end else begin
      cmp_rise_meta <= cmp;
      cmp_rise_sync <= cmp_rise_meta;
    end

  always_ff @(negedge clk_fall or negedge reset_n)
    if (!reset_n) cmp_fall_meta <= 1'b0;
    else          cmp_fall_meta <= cmp;

  always_ff @(posedge clk_fall or negedge reset_n)
    if (!reset_n) cmp_fall_sync <= 1'b0;
    else          cmp_fall_sync <= cmp_fall_meta;

  // sequence and count
  assign stop = ramping && (cmp_rise_sync || (half_mode && cmp_fall_sync));

  always_comb begin
    start_meta_next = sample_open;
    start_sync_next = start_meta;
    awake_next      = awake;
    running_next    = running;
    ramping_next    = ramping;
    dividing_next   = dividing;
    sample_end_next = 1'b0;
    half_mode_next  = half_mode;
    half_step_next  = half_step;
    done_next       = done_reg;
    count_next      = count;

    // wake count
    // The count runs up from 1 - WAKE and stops at 0, so the code reads 0
    // throughout, and awake rises on the clock after it.
    if (!awake) begin
      if (count[7]) count_next = count + 8'sd1;
      else          awake_next = 1'b1;
    end else if (!running) begin
      if (ramping) begin
        ramping_next = 1'b0;
        done_next    = 1'b1;
      end else if (start_sync) begin
        running_next   = 1'b1;
        dividing_next  = 1'b1;
        half_mode_next = count_mode;
        half_step_next = 1'b0;
        done_next      = 1'b0;
        count_next     = FIRST_COUNT;
      end
    end else if (stop) begin
      // done follows one clock later, so the code is settled when it rises
      running_next   = 1'b0;
      half_step_next = !cmp_rise_sync;
    end else begin
      count_next = count + 8'sd1;
      // without a comparator edge the counter stops as it reaches 127
      if (ramping && count == FULL_COUNT - 8'sd1) running_next = 1'b0;
      if (count == SAMPLE_LAST) sample_end_next = 1'b1;
      if (count == RESET_LAST) begin
        dividing_next = 1'b0;
        ramping_next  = 1'b1;
      end
    end
  end

  assign start_changes = (start_meta_next ^ start_meta) | (start_sync_next ^ start_sync);

  assign sequence_changes =
      (awake_next ^ awake) | (running_next ^ running) | (ramping_next ^ ramping) |
      (dividing_next ^ dividing) | (sample_end_next ^ sample_end) |
      (half_mode_next ^ half_mode) | (half_step_next ^ half_step) | (done_next ^ done_reg);

  assign lower_changes = count_next[1:0] != count[1:0];
  assign upper_changes = count_next[7:2] != count[7:2];

  always_ff @(posedge clk_start or negedge reset_n)
    if (!reset_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
    end else begin
      start_meta <= start_meta_next;
      start_sync <= start_sync_next;
    end

  always_ff @(posedge clk_sequence or negedge reset_n)
    if (!reset_n) begin
      awake      <= 1'b0;
      running    <= 1'b0;
      ramping    <= 1'b0;
      dividing   <= 1'b0;
      sample_end <= 1'b0;
      half_mode  <= 1'b0;
      half_step  <= 1'b0;
      done_reg   <= 1'b0;
    end else begin
      awake      <= awake_next;
      running    <= running_next;
      ramping    <= ramping_next;
      dividing   <= dividing_next;
      sample_end <= sample_end_next;
      half_mode  <= half_mode_next;
      half_step  <= half_step_next;
      done_reg   <= done_next;
    end

  // the two low bits change on every counting clock, the upper six on every fourth. Both
  // groups are gated, so their clocks arrive through the same delay.
  always_ff @(posedge clk_lower or negedge reset_n)
    if (!reset_n) count[1:0] <= WAKE_FIRST[1:0];
    else          count[1:0] <= count_next[1:0];

  always_ff @(posedge clk_upper or negedge reset_n)
    if (!reset_n) count[7:2] <= WAKE_FIRST[7:2];
    else          count[7:2] <= count_next[7:2];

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

  // the code holds at 0 while the counter runs, so its pins do not toggle on every clock,
  // and shows the count from the stop edge, a clock before done rises
  always_comb
    if (running)        code = 7'd0;
    else if (half_mode) code = half_count[6:0];
    else if (count[7])  code = 7'd0;
    else                code = count[6:0];

endmodule
