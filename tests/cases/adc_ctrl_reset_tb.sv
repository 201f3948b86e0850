`timescale 1ns / 1ps

module adc_ctrl_reset_tb;

  localparam real PERIOD = 250.0;
  localparam int PRE_RAMP = 14;
  localparam int CLOCK_LIMIT = 100_000;

  logic clk = 1'b0, start = 1'b0, pd = 1'b0, count_mode = 1'b0;
  wire cmp;
  wire divider_en, sample, hold_clear, ramp_reset, done;
  wire [6:0] code;

  `include "adc_ctrl_report.svh"
  bit powered = 1'b0;

  adc_ctrl_harness harness (.*);

  adc_ctrl_comparator #(.PERIOD(PERIOD)) comparator (.*);

  // the reference model, for its wake time
  adc_ctrl_model model (
      .clk(clk),
      .pd(pd),
      .start(start),
      .count_mode(count_mode),
      .cmp(cmp),
      .divider_en(),
      .sample(),
      .hold_clear(),
      .ramp_reset(),
      .code(),
      .done(),
      .known(),
      .misuse()
  );

  always #(PERIOD / 2) clk = ~clk;

  // unknown outputs, one count for each bit
  task automatic count_unknown(string when);
    logic [11:0] pins;
    pins = {divider_en, sample, hold_clear, ramp_reset, done, code};
    checks++;
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if (pins[bit_index] !== 1'b0 && pins[bit_index] !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN %0.1f ns, %s: output bit %0d of {divider_en, sample, hold_clear, ramp_reset, done, code} is %b",
                 $realtime, when, bit_index, pins[bit_index]);
      end
  endtask

  // every half clock while powered
  always @(clk) begin
    #20;
    if (powered) count_unknown("powered");
  end

  task automatic power_down();
    pd = 1'b1;
    powered = 1'b0;
    #(3.0 * PERIOD);
    check("outputs at their idle levels in power-down",
          {divider_en, sample, hold_clear, ramp_reset, code, done} === 12'b001100000000);
  endtask

  // pd falls phase_ns after a rising clock edge
  task automatic power_up(real phase_ns);
    @(posedge clk);
    #(phase_ns);
    pd = 1'b0;
    powered = 1'b1;
    fork
      gated_clock_at_release();
    join_none
    #1;
    count_unknown("1 ns after pd falls");
    @(negedge clk);
    #1;
    count_unknown("after the first falling edge");
    @(negedge clk);
    #1;
    count_unknown("after reset release");
  endtask

  // the gated clock stays stopped until the reset synchroniser, on its own clock,
  // releases the gated logic, and runs from the next rising edge for the wake count
  task automatic gated_clock_at_release();
    int edges;
    edges = harness.main_edges;
    fork
      wait (harness.reset_n === 1'b1);
      wait (pd === 1'b1);
      #(3.0 * PERIOD);
    join_any
    disable fork;
    if (pd !== 1'b1) begin
      check("reset released within three clocks of pd falling", harness.reset_n === 1'b1);
      check("gated clock stopped until reset release", harness.main_edges == edges);
      @(posedge clk);
      #1;
      check("gated clock runs from the first rising edge after reset release",
            harness.main_edges == edges + 1);
    end
  endtask

  // a start right after power-up is held through the wake time
  task automatic convert(real clocks);
    bit seen;
    comparator.crossing = clocks;
    @(posedge clk);
    #40;
    start = 1'b1;
    #(PERIOD);
    start = 1'b0;
    seen = 1'b0;
    fork
      begin
        wait (done === 1'b1);
        seen = 1'b1;
      end
      repeat (160 + model.WAKE) @(posedge clk);
    join_any
    disable fork;
    #1;
    count_unknown("at done");
    check($sformatf("done and code %0d after power-up for %0.2f clocks", code, clocks),
          seen && code === 7'(int'($floor(clocks)) - PRE_RAMP));
  endtask

  // power-down at a point of a conversion
  task automatic cut(real clocks_after_start);
    comparator.crossing = 90.3;
    @(posedge clk);
    #40;
    if (clocks_after_start > 0.0) begin
      start = 1'b1;
      #(PERIOD);
      start = 1'b0;
      #(clocks_after_start * PERIOD - PERIOD);
    end
    power_down();
  endtask

  // in idle, in the sample phase, in the reset clock, on the ramp, in the
  // last clock and with done high
  function automatic real cut_point(int index);
    case (index % 6)
      0: cut_point = 0.0;
      1: cut_point = 5.0;
      2: cut_point = 11.5;
      3: cut_point = 40.0;
      4: cut_point = 105.5;
      default: cut_point = 110.0;
    endcase
  endfunction

  initial begin
    #10;
    power_down();

    for (int phase = 0; phase < 8; phase++) begin
      power_up(5.0 + phase * PERIOD / 8.0);
      count_unknown("before the first start");
      convert(30.4 + phase);
      cut(cut_point(phase));
    end

    // power-down shorter than the reset hold
    power_up(126.0);
    #(PERIOD);
    power_down();
    power_up(60.0);
    convert(50.6);

    // power-down in the wake time, with and without a held start and in its
    // last clock
    power_down();
    power_up(200.0);
    repeat (model.WAKE / 2) @(posedge clk);
    #30;
    check("power-down inside the wake time", model.awake == 1'b0);
    power_down();
    power_up(60.0);
    count_unknown("before the first start");
    convert(40.8);

    power_down();
    power_up(126.0);
    @(posedge clk);
    #40;
    start = 1'b1;
    #(PERIOD);
    start = 1'b0;
    repeat (model.WAKE / 2) @(posedge clk);
    #30;
    check("power-down inside the wake time", model.awake == 1'b0);
    power_down();
    power_up(5.0);
    convert(60.1);

    power_down();
    power_up(245.0);
    repeat (model.WAKE - 3) @(posedge clk);
    #40;
    start = 1'b1;
    #(PERIOD);
    start = 1'b0;
    @(posedge clk);
    #200;
    check("power-down in the last clock of the wake time", model.awake == 1'b0);
    power_down();
    power_up(124.0);
    convert(80.9);

    // pd for one clock only
    @(posedge clk);
    #30;
    pd = 1'b1;
    powered = 1'b0;
    #(PERIOD);
    power_up(60.0);
    convert(70.2);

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
