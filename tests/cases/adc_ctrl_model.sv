`timescale 1ns / 1ps

// reference sequence of the converter's control, at its pins after the clamps
// and the always-on inverters. Events are counted in rising clock edges after
// the start edge, or after the end of the wake time for a start held through
// it.
module adc_ctrl_model (
    input  logic       clk,
    input  logic       pd,
    input  logic       start,
    input  logic       count_mode,
    input  logic       cmp,
    output logic       divider_en,
    output logic       sample,
    output logic       hold_clear,
    output logic       ramp_reset,
    output logic [6:0] code,
    output logic       done,
    output logic       known,
    output int         misuse
);

  // sequence
  localparam int SAMPLE_END   = 11;
  localparam int RAMP_RELEASE = 12;
  localparam int PRE_RAMP     = 14;
  localparam int RAMP_CLOCKS  = 143;
  localparam int FULL_CODE    = 127;

  // the counter stops on the second rising edge after the first high sample
  localparam int SYNC_EDGES = 2;

  // rising edges from reset release to the end of the wake time
  localparam int WAKE = 80;

  bit in_reset = 1'b1;
  int release_edges = 0;
  bit awake = 1'b0;
  int wake_edges = 0;
  bit held = 1'b0;

  bit converting = 1'b0;
  bit ramping = 1'b0;
  bit finishing = 1'b0;
  bit half;
  int edges;
  int ramp_edges;
  int low_samples;
  bit seen;
  int stop_edge;
  logic [6:0] result;

  initial begin
    known = 1'b0;
    misuse = 0;
    {divider_en, sample, hold_clear, ramp_reset, done} = 'x;
    code = 'x;
  end

  task automatic go_idle();
    held = 1'b0;
    converting = 1'b0;
    ramping = 1'b0;
    finishing = 1'b0;
    divider_en = 1'b0;
    sample = 1'b0;
    hold_clear = 1'b1;
    ramp_reset = 1'b1;
    done = 1'b0;
    code = 7'd0;
  endtask

  // power-down and the reset synchroniser
  // The gated logic leaves reset on the second falling clock edge after pd
  // falls, so a start is taken from then on. A start within the wake time
  // that follows is held until it ends.
  always @(posedge pd) begin
    known = 1'b1;
    in_reset = 1'b1;
    release_edges = 0;
    awake = 1'b0;
    wake_edges = 0;
    go_idle();
  end

  always @(negedge clk)
    if (known && !pd && in_reset) begin
      release_edges++;
      if (release_edges == 2) in_reset = 1'b0;
    end

  // start edge
  // count_mode is taken here, or at the end of the wake time for a held start.
  // The logic reads it when the synchronised start arrives two or three clocks
  // later, and the testbench holds it across that window.
  task automatic begin_conversion();
    converting = 1'b1;
    edges = 0;
    half = count_mode;
    low_samples = 0;
    seen = 1'b0;
    sample = 1'b1;
    divider_en = 1'b1;
    hold_clear = 1'b0;
    done = 1'b0;
  endtask

  always @(posedge start)
    if (known && !pd && !in_reset) begin
      if (converting || held) misuse++;
      else if (!awake) held = 1'b1;
      else begin_conversion();
    end

  // comparator samples while ramping
  // Normal mode samples on rising edges only, count mode on both edges, so
  // low_samples counts whole or half clocks before the crossing. The
  // comparator stand-in of the testbench is low when the ramp is released.
  task automatic take_sample();
    if (!seen && cmp === 1'b1) begin
      seen = 1'b1;
      stop_edge = ramp_edges + SYNC_EDGES;
    end else if (!seen) begin
      low_samples++;
    end
  endtask

  function automatic logic [6:0] conversion_code(bit overflow);
    int value;
    if (overflow) return 7'(FULL_CODE);
    if (half) return 7'(low_samples - 2 * PRE_RAMP);
    value = low_samples - PRE_RAMP;
    return value < 0 ? 7'd0 : 7'(value);
  endfunction

  always @(negedge clk)
    if (known && !pd && ramping && half) take_sample();

  always @(posedge clk)
    if (known && !pd && !in_reset) begin
      if (finishing) begin
        finishing = 1'b0;
        ramp_reset = 1'b1;
        if (!converting) begin
          code = result;
          done = 1'b1;
        end
      end

      if (converting && ramping) begin
        ramp_edges++;
        take_sample();
        if ((seen && ramp_edges == stop_edge) || ramp_edges == RAMP_CLOCKS) begin
          result = conversion_code(!(seen && ramp_edges == stop_edge));
          ramping = 1'b0;
          converting = 1'b0;
          finishing = 1'b1;
          hold_clear = 1'b1;
        end
      end else if (converting) begin
        edges++;
        if (edges == SAMPLE_END) sample = 1'b0;
        if (edges == RAMP_RELEASE) begin
          divider_en = 1'b0;
          ramp_reset = 1'b0;
          ramping = 1'b1;
          ramp_edges = 0;
        end
      end

      // wake count, after the sequence so that a held conversion's first
      // edge is the next one
      if (!awake) begin
        wake_edges++;
        if (wake_edges == WAKE) begin
          awake = 1'b1;
          if (held) begin
            held = 1'b0;
            begin_conversion();
          end
        end
      end
    end

endmodule
