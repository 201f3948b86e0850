`timescale 1ns / 1ps

module adc_ctrl_tb;

  localparam real PERIOD = 250.0;
  localparam int PRE_RAMP = 14;

  logic clk = 1'b0, start = 1'b0, pd = 1'b0, count_mode = 1'b0, cmp = 1'b0;

  wire clk_n, reset_n;
  wire gated_divider_en, gated_sample, gated_hold_release, gated_ramp_run, gated_done;
  wire hold_release, ramp_run;
  wire [6:0] gated_code;
  wire divider_en, sample, hold_clear, ramp_reset, done;
  wire [6:0] code;

  real crossing = 1000.0;
  int failures = 0;
  int checks = 0;

  logic_always_on always_on (.*);

  adc_ctrl dut (
      .clk_n(clk_n),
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
  always @(posedge pd) begin
    force dut.reset_n = 1'bx;
    #1;
    `include "power_loss.svh"
  end

  always @(negedge pd) release dut.reset_n;

  always #(PERIOD / 2) clk = ~clk;

  // comparator stand-in: rises a set number of clocks after ramp release
  int ramps = 0;

  task automatic arm_comparator(int ramp, real clocks);
    #(clocks * PERIOD);
    if (!ramp_reset && ramp == ramps) cmp = 1'b1;
  endtask

  always @(negedge ramp_reset) begin
    ramps++;
    fork
      arm_comparator(ramps, crossing);
    join_none
  end

  always @(posedge ramp_reset) cmp = 1'b0;

  function automatic int expected_code(real clocks, bit half);
    int value;
    if (half) return (int'($floor(2.0 * clocks)) - 2 * PRE_RAMP) & 127;
    value = int'($floor(clocks)) - PRE_RAMP;
    if (value < 0) return 0;
    if (value > 127) return 127;
    return value;
  endfunction

  task automatic check(string what, bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic pulse_start(real length_ns);
    fork
      begin
        start = 1'b1;
        #1;
        check("done low at the start edge", done === 1'b0);
        check("sampling from the start edge", sample === 1'b1 && divider_en === 1'b1
              && hold_clear === 1'b0);
      end
      begin
        #(length_ns);
        start = 1'b0;
      end
    join_any
  endtask

  task automatic finish_conversion(real clocks, bit half, real length_ns, realtime started);
    realtime taken;
    wait (done === 1'b1);
    taken = $realtime - started;
    #1;
    check($sformatf("code %0d for %0.2f clocks, count mode %0d, start %0.0f ns (expected %0d)",
                    code, clocks, half, length_ns, expected_code(clocks, half)),
          code === 7'(expected_code(clocks, half)));
    check($sformatf("conversion of %0.2f clocks takes %0.2f clocks", clocks, taken / PERIOD),
          taken <= 156.0 * PERIOD);
    wait (start === 1'b0);
  endtask

  task automatic convert(real clocks, bit half, real length_ns);
    realtime started;
    crossing = clocks;
    count_mode = half;
    @(posedge clk);
    #40;
    started = $realtime;
    pulse_start(length_ns);
    finish_conversion(clocks, half, length_ns, started);
  endtask

  // a new start in the last clock of a conversion
  // done comes one clock after the counter stops. A second start falls at a
  // phase of that last clock, and the next done must carry its own code.
  task automatic restart(real phase);
    realtime started, duration;
    crossing = 50.3;
    count_mode = 1'b0;
    @(posedge clk);
    #40;
    started = $realtime;
    pulse_start(PERIOD);
    wait (done === 1'b1);
    duration = $realtime - started;
    wait (start === 1'b0);

    @(posedge clk);
    #40;
    started = $realtime;
    pulse_start(PERIOD);
    #(duration - PERIOD + phase * PERIOD - 1.0);
    crossing = 90.6;
    started = $realtime;
    pulse_start(PERIOD);
    @(posedge done);
    #1;
    check($sformatf("start at %0.3f of the last clock: done with code %0d, expected %0d",
                    phase, code, expected_code(90.6, 0)),
          code === 7'(expected_code(90.6, 0)));
    check($sformatf("start at %0.3f of the last clock converts in %0.2f clocks", phase,
                    ($realtime - started) / PERIOD), $realtime - started <= 156.0 * PERIOD);
    wait (start === 1'b0);
  endtask

  realtime first_start;

  initial begin
    #10 pd = 1'b1;
    #300;
    check("outputs known in power-down",
          (^{divider_en, sample, hold_clear, ramp_reset, code, done}) !== 1'bx);
    check("power-down state", {divider_en, sample, hold_clear, ramp_reset, done} == 5'b00110);

    // leave power-down and start two clocks later
    @(posedge clk);
    #60;
    pd = 1'b0;
    #(2.0 * PERIOD - 2.0);
    check("outputs known before the first start",
          (^{divider_en, sample, hold_clear, ramp_reset, code, done}) !== 1'bx);
    #2;
    crossing = 64.3;
    first_start = $realtime;
    pulse_start(PERIOD);
    finish_conversion(64.3, 0, PERIOD, first_start);

    convert(64.3, 0, PERIOD);
    convert(24.3, 0, PERIOD);
    convert(0.5, 0, PERIOD);
    convert(14.5, 0, PERIOD);
    convert(141.7, 0, PERIOD);
    convert(145.0, 0, PERIOD);
    // no comparator edge at all: the longest conversion
    convert(1000.0, 0, PERIOD);

    // a start held for 4 us stays in normal mode
    convert(76.9, 0, 4000.0);
    // a start held until done
    convert(54.2, 0, 30000.0);

    convert(24.3, 1, PERIOD);
    convert(24.7, 1, PERIOD);
    convert(114.2, 1, PERIOD);
    convert(114.6, 1, 4000.0);

    restart(0.5);
    for (int step = 0; step < 8; step++) restart(0.0625 + step / 8.0);

    // power-down again in the middle of a conversion, then a clean restart
    crossing = 70.0;
    @(posedge clk);
    #40;
    pulse_start(PERIOD);
    #(40.0 * PERIOD);
    pd = 1'b1;
    #(3.0 * PERIOD);
    check("outputs clamped in power-down",
          {divider_en, sample, hold_clear, ramp_reset, code, done} == 12'b001100000000);
    pd = 1'b0;
    #(2.0 * PERIOD);
    convert(33.3, 0, PERIOD);

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  initial begin
    #5_000_000;
    $display("FAIL time-out");
    $display("%0d passed, %0d failed", checks - failures, failures + 1);
    $finish;
  end

endmodule
