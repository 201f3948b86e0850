`timescale 1ns / 1ps

module adc_ctrl_tb;

  localparam real PERIOD = 250.0;
  localparam int PRE_RAMP = 14;
  localparam int LONGEST = 156;
  localparam int CLOCK_LIMIT = 400_000;

  logic clk = 1'b0, start = 1'b0, pd = 1'b0, count_mode = 1'b0;
  wire cmp;
  wire divider_en, sample, hold_clear, ramp_reset, done;
  wire [6:0] code;

  wire model_divider_en, model_sample, model_hold_clear, model_ramp_reset, model_done;
  wire model_known;
  wire [6:0] model_code;
  int model_misuse;

  `include "adc_ctrl_report.svh"

  adc_ctrl_harness harness (.*);

  adc_ctrl_comparator #(.PERIOD(PERIOD)) comparator (.*);

  adc_ctrl_model model (
      .clk(clk),
      .pd(pd),
      .start(start),
      .count_mode(count_mode),
      .cmp(cmp),
      .divider_en(model_divider_en),
      .sample(model_sample),
      .hold_clear(model_hold_clear),
      .ramp_reset(model_ramp_reset),
      .code(model_code),
      .done(model_done),
      .known(model_known),
      .misuse(model_misuse)
  );

  always #(PERIOD / 2) clk = ~clk;

  // end of the latest wake time, from the model
  realtime wake_end = 0.0;

  always @(posedge model.awake) wake_end = $realtime;

  // outputs against the reference model
  task automatic compare(string name, logic actual, logic expected);
    checks++;
    if (actual !== expected) fail($sformatf("%s is %b, model %b", name, actual, expected));
  endtask

  task automatic compare_pins();
    logic [11:0] pins;
    compare("divider_en", divider_en, model_divider_en);
    compare("sample", sample, model_sample);
    compare("hold_clear", hold_clear, model_hold_clear);
    compare("ramp_reset", ramp_reset, model_ramp_reset);
    compare("done", done, model_done);
    if (model_done === 1'b1) begin
      checks++;
      if (code !== model_code) fail($sformatf("code is %0d, model %0d", code, model_code));
    end
    pins = {divider_en, sample, hold_clear, ramp_reset, done, code};
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if (pins[bit_index] !== 1'b0 && pins[bit_index] !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN %0.1f ns: output bit %0d of {divider_en, sample, hold_clear, ramp_reset, done, code} is %b",
                 $realtime, bit_index, pins[bit_index]);
      end
  endtask

  // the model is known from the first power-down on
  always @(clk) begin
    #20;
    if (model_known) compare_pins();
  end

  function automatic int expected_code(real clocks, bit half);
    int value;
    if (half) begin
      value = int'($floor(2.0 * clocks)) - 2 * PRE_RAMP;
      return value >= 255 ? 127 : value & 127;
    end
    value = int'($floor(clocks)) - PRE_RAMP;
    if (value < 0) return 0;
    if (value > 127) return 127;
    return value;
  endfunction

  task automatic pulse_start(real length_ns);
    fork
      begin
        #(PERIOD);
        check("done low one clock after the start edge", done === 1'b0);
      end
    join_none
    fork
      begin
        start = 1'b1;
        #1;
        check("done low at the start edge", done === 1'b0);
        if (model.held)
          check("start held in the wake time", sample === 1'b0 && divider_en === 1'b0
                && hold_clear === 1'b1);
        else
          check("sampling from the start edge", sample === 1'b1 && divider_en === 1'b1
                && hold_clear === 1'b0);
        compare_pins();
      end
      begin
        #(length_ns);
        start = 1'b0;
      end
    join_any
  endtask

  task automatic wait_done(int clocks, output bit seen);
    seen = 1'b0;
    fork
      begin
        wait (done === 1'b1);
        seen = 1'b1;
      end
      repeat (clocks) @(posedge clk);
    join_any
    disable fork;
  endtask

  // a start held in the wake time is timed from the end of the wake time
  task automatic finish_conversion(real clocks, bit half, real length_ns, realtime started);
    realtime began, taken;
    bit seen;
    began = wake_end > started ? wake_end : started;
    if (model.held) begin
      wait (model.awake);
      began = $realtime;
    end
    wait_done(LONGEST + 4, seen);
    taken = $realtime - began;
    #1;
    if (seen) begin
      check($sformatf("code %0d for %0.2f clocks, count mode %0d, start %0.0f ns (expected %0d)",
                      code, clocks, half, length_ns, expected_code(clocks, half)),
            code === 7'(expected_code(clocks, half)));
      check($sformatf("conversion of %0.2f clocks takes %0.2f clocks", clocks, taken / PERIOD),
            taken <= LONGEST * PERIOD);
    end else begin
      fail($sformatf("no done within %0d clocks of the start for %0.2f clocks",
                     LONGEST + 4, clocks));
    end
    wait (start === 1'b0);
  endtask

  task automatic convert(real clocks, bit half, real length_ns, real phase_ns);
    realtime started;
    comparator.crossing = clocks;
    count_mode = half;
    @(posedge clk);
    #(phase_ns);
    started = $realtime;
    pulse_start(length_ns);
    finish_conversion(clocks, half, length_ns, started);
  endtask

  // a new start in the last clock of a conversion
  // done comes one clock after the counter stops. A second start falls at a
  // phase of that last clock, and the next done must carry its own code.
  task automatic restart(real phase);
    realtime started, duration;
    bit seen;
    comparator.crossing = 50.3;
    count_mode = 1'b0;
    @(posedge clk);
    #40;
    started = $realtime;
    pulse_start(PERIOD);
    wait_done(LONGEST + 4, seen);
    duration = $realtime - started;
    wait (start === 1'b0);

    @(posedge clk);
    #40;
    started = $realtime;
    pulse_start(PERIOD);
    #(duration - PERIOD + phase * PERIOD - 1.0);
    comparator.crossing = 90.6;
    started = $realtime;
    pulse_start(PERIOD);
    wait_done(LONGEST + 4, seen);
    #1;
    check($sformatf("start at %0.3f of the last clock: done with code %0d, expected %0d",
                    phase, code, expected_code(90.6, 0)),
          seen && code === 7'(expected_code(90.6, 0)));
    check($sformatf("start at %0.3f of the last clock converts in %0.2f clocks", phase,
                    ($realtime - started) / PERIOD), seen && $realtime - started <= LONGEST * PERIOD);
    wait (start === 1'b0);
  endtask

  // a start 1 ns after done rises
  task automatic start_after_done(real first, real second);
    realtime started;
    bit seen;
    comparator.crossing = first;
    count_mode = 1'b0;
    @(posedge clk);
    #40;
    pulse_start(PERIOD);
    wait_done(LONGEST + 4, seen);
    #1;
    check($sformatf("code %0d before a start 1 ns after done, expected %0d", code,
                    expected_code(first, 0)), seen && code === 7'(expected_code(first, 0)));
    wait (start === 1'b0);
    comparator.crossing = second;
    started = $realtime;
    pulse_start(PERIOD);
    finish_conversion(second, 0, PERIOD, started);
  endtask

  // pd high for three clocks, then falling phase_ns after a rising clock edge
  task automatic pulse_power_down(real phase_ns);
    pd = 1'b1;
    #(3.0 * PERIOD);
    check("outputs clamped in power-down",
          {divider_en, sample, hold_clear, ramp_reset, code, done} === 12'b001100000000);
    @(posedge clk);
    #(phase_ns);
    pd = 1'b0;
  endtask

  // power-down, and pd falls phase_ns after a rising clock edge
  task automatic power_down_and_up(real phase_ns);
    @(posedge clk);
    #30;
    pulse_power_down(phase_ns);
  endtask

  // power-down, then a start exactly two clocks after pd falls, held through
  // the wake time
  // Just after a falling edge the reset synchroniser releases latest, 1 ns
  // before the start.
  task automatic wake_and_start(real phase_ns, real clocks);
    realtime started;
    power_down_and_up(phase_ns);
    #(2.0 * PERIOD);
    comparator.crossing = clocks;
    count_mode = 1'b0;
    check("start two clocks after pd falls is inside the wake time", model.awake == 1'b0);
    started = $realtime;
    pulse_start(PERIOD);
    finish_conversion(clocks, 0, PERIOD, started);
  endtask

  // power-down, then a start after_ns past a rising edge of the wake time
  // Edges are counted from reset release, and edge WAKE ends the wake time. A
  // start just before that edge is 5 ns early, so that the check 1 ns after
  // it does not fall on the edge.
  task automatic wake_start(real phase_ns, int edge_index, real after_ns, real length_ns,
                            real clocks, bit half);
    realtime started;
    power_down_and_up(phase_ns);
    @(negedge clk);
    @(negedge clk);
    comparator.crossing = clocks;
    count_mode = half;
    repeat (edge_index) @(posedge clk);
    #(after_ns);
    if (edge_index < model.WAKE)
      check($sformatf("start %0.0f ns after edge %0d is inside the wake time", after_ns, edge_index),
            model.awake == 1'b0);
    else if (after_ns > 0.0)
      check($sformatf("start %0.0f ns after edge %0d is after the wake time", after_ns, edge_index),
            model.awake == 1'b1);
    started = $realtime;
    pulse_start(length_ns);
    finish_conversion(clocks, half, length_ns, started);
    count_mode = 1'b0;
  endtask

  // power-down 50 ns after edge cut_edge of the wake time, then a clean restart
  // A start held at the cut must not convert after the next release. The
  // restart is either a start two clocks after pd falls, held through the new
  // wake time, or a start after it, once the outputs have stayed idle.
  task automatic wake_cut(real phase_ns, int start_edge, int cut_edge, bit held_restart,
                          real clocks);
    realtime started;
    power_down_and_up(phase_ns);
    @(negedge clk);
    @(negedge clk);
    if (start_edge >= 0) begin
      repeat (start_edge) @(posedge clk);
      #40;
      pulse_start(PERIOD);
      @(negedge start);
      repeat (cut_edge - start_edge - 1) @(posedge clk);
    end else begin
      repeat (cut_edge) @(posedge clk);
    end
    #50;
    check($sformatf("power-down 50 ns after edge %0d is inside the wake time", cut_edge),
          model.awake == 1'b0);
    pulse_power_down(phase_ns);

    comparator.crossing = clocks;
    count_mode = 1'b0;
    if (held_restart) begin
      #(2.0 * PERIOD);
      started = $realtime;
      pulse_start(PERIOD);
      finish_conversion(clocks, 0, PERIOD, started);
    end else begin
      wait (model.awake);
      repeat (4) @(posedge clk);
      #1;
      check("outputs idle after the wake time without a new start",
            sample === 1'b0 && divider_en === 1'b0 && hold_clear === 1'b1
            && ramp_reset === 1'b1 && done === 1'b0);
      convert(clocks, 0, PERIOD, 40.0);
    end
  endtask

  // count_mode is read when a conversion starts
  task automatic mode_changed(real clocks, bit half);
    realtime started;
    comparator.crossing = clocks;
    count_mode = half;
    @(posedge clk);
    #40;
    started = $realtime;
    pulse_start(PERIOD);
    #(20.0 * PERIOD);
    count_mode = !half;
    finish_conversion(clocks, half, PERIOD, started);
    count_mode = 1'b0;
  endtask

  // a start phase_ns after a rising edge in idle, with the gated clock stopped
  // for the whole clock before it
  task automatic idle_start(real phase_ns, real clocks);
    realtime started;
    int edges;
    comparator.crossing = clocks;
    count_mode = 1'b0;
    @(posedge clk);
    edges = harness.main_edges;
    @(posedge clk);
    #(phase_ns);
    check($sformatf("gated clock stopped in idle before a start %0.1f ns after the edge", phase_ns),
          harness.main_edges == edges);
    started = $realtime;
    pulse_start(PERIOD);
    finish_conversion(clocks, 0, PERIOD, started);
  endtask

  // chatter near the crossing: only the first edge counts
  task automatic chatter(real clocks, bit half, real high, real low);
    comparator.high_for = high;
    comparator.low_for = low;
    convert(clocks, half, PERIOD, 40.0);
    comparator.high_for = 0.0;
    comparator.low_for = 0.0;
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
    comparator.crossing = 64.3;
    first_start = $realtime;
    pulse_start(PERIOD);
    finish_conversion(64.3, 0, PERIOD, first_start);

    convert(64.3, 0, PERIOD, 40.0);
    convert(24.3, 0, PERIOD, 40.0);
    convert(0.5, 0, PERIOD, 40.0);
    convert(14.5, 0, PERIOD, 40.0);
    convert(141.7, 0, PERIOD, 40.0);
    convert(145.0, 0, PERIOD, 40.0);
    // no comparator edge at all: the longest conversion
    convert(1000.0, 0, PERIOD, 40.0);

    // a start held for 4 us stays in normal mode
    convert(76.9, 0, 4000.0, 40.0);
    // a start held until done
    convert(54.2, 0, 30000.0, 40.0);
    // a start shorter than a clock
    convert(47.6, 0, 20.0, 40.0);

    convert(24.3, 1, PERIOD, 40.0);
    convert(24.7, 1, PERIOD, 40.0);
    convert(114.2, 1, PERIOD, 40.0);
    convert(114.6, 1, 4000.0, 40.0);
    convert(1000.0, 1, PERIOD, 40.0);

    restart(0.5);
    for (int step = 0; step < 8; step++) restart(0.0625 + step / 8.0);
    start_after_done(37.4, 80.8);

    mode_changed(70.3, 1'b1);
    mode_changed(70.3, 1'b0);

    chatter(60.7, 1'b0, 0.6, 1.1);
    chatter(60.3, 1'b1, 0.4, 1.2);

    // power-down again in the middle of a conversion, then a clean restart
    comparator.crossing = 70.0;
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
    convert(33.3, 0, PERIOD, 40.0);

    wake_and_start(126.0, 40.4);
    wake_and_start(124.0, 41.4);
    wake_and_start(60.0, 42.4);
    wake_and_start(200.0, 43.4);
    wake_and_start(5.0, 44.4);
    wake_and_start(245.0, 45.4);

    // starts in the wake time: right after release, in the middle, in its
    // last clock, shorter than a clock, in count mode and held across its end
    wake_start(60.0, 0, 1.0, PERIOD, 50.2, 1'b0);
    wake_start(200.0, 0, 90.0, PERIOD, 51.7, 1'b0);
    wake_start(5.0, model.WAKE / 2, 40.0, PERIOD, 52.4, 1'b0);
    wake_start(126.0, model.WAKE / 2, 170.0, 20.0, 53.1, 1'b0);
    wake_start(245.0, model.WAKE / 2, 100.0, PERIOD, 60.4, 1'b1);
    for (int step = 0; step < 5; step++)
      wake_start(5.0 + 61.0 * step, model.WAKE - 1, 1.0 + 61.0 * step, PERIOD, 54.3 + step, 1'b0);
    wake_start(60.0, model.WAKE - 5, 40.0, 4000.0, 58.3, 1'b0);

    // starts at the end of the wake time and just after it
    wake_start(60.0, model.WAKE, 0.0, PERIOD, 61.6, 1'b0);
    wake_start(124.0, model.WAKE, 0.0, 20.0, 61.2, 1'b1);
    wake_start(60.0, model.WAKE, 1.0, PERIOD, 62.2, 1'b0);
    wake_start(126.0, model.WAKE, 40.0, PERIOD, 63.9, 1'b0);

    // power-down in the wake time, with and without a held start
    wake_cut(60.0, -1, model.WAKE / 2, 1'b0, 64.4);
    wake_cut(60.0, 2, model.WAKE / 2, 1'b1, 65.5);
    wake_cut(200.0, model.WAKE - 3, model.WAKE - 1, 1'b0, 66.6);
    wake_cut(5.0, 0, model.WAKE - 1, 1'b1, 67.7);

    // starts in idle at every phase of the clock, edges included
    for (int step = 0; step < 50; step++)
      idle_start(0.5 + 5.0 * step, 20.3 + step);
    idle_start(0.1, 71.6);
    idle_start(124.9, 72.6);
    idle_start(125.1, 73.6);
    idle_start(249.9, 74.6);

    // every code, at start phases spread over the clock
    for (int value = 0; value < 144; value++)
      convert(value + 0.05 + 0.9 * ((value * 37) % 100) / 100.0, 1'b0, PERIOD,
              5.0 + (value * 53) % 240);

    // count mode over the whole range, both halves of the clock
    for (int step = 0; step < 264; step += 3)
      convert(10.0 + 0.5 * step + 0.02 + 0.46 * ((step * 29) % 100) / 100.0, 1'b1, PERIOD,
              5.0 + (step * 71) % 240);
    convert(141.2, 1, PERIOD, 40.0);
    convert(141.7, 1, PERIOD, 40.0);
    convert(142.3, 1, PERIOD, 40.0);

    check("the model saw no start before the counter stopped", model_misuse == 0);
    summary();
    $finish(0);
  end

  // limit in clocks
  initial begin
    repeat (CLOCK_LIMIT) @(posedge clk);
    fail($sformatf("time-out after %0d clocks", CLOCK_LIMIT));
    summary();
    $finish(0);
  end

endmodule
