`timescale 1ns / 1ps

module adc_ctrl_tb;

  localparam real PERIOD = 250.0;

  logic clk = 1'b0, start = 1'b0, pd = 1'b0, count_mode = 1'b0, cmp = 1'b0;
  wire divider_en, sample, hold_clear, ramp_reset, done;
  wire [6:0] code;

  real crossing;
  int failures = 0;
  int checks = 0;

  adc_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // comparator stand-in: rises a set number of clocks after ramp release
  always @(negedge ramp_reset) begin
    #(crossing * PERIOD);
    if (!ramp_reset) cmp = 1'b1;
  end

  always @(posedge ramp_reset) cmp = 1'b0;

  function automatic int expected_code(real clocks, bit half);
    int value;
    if (half) return (int'($floor(2.0 * clocks)) - 4) & 127;
    value = int'($floor(clocks)) - 2;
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

  task automatic convert(real clocks, bit half, real start_ns);
    realtime started;
    crossing = clocks;
    count_mode = half;
    @(posedge clk);
    #40;
    start = 1'b1;
    started = $realtime;
    fork
      begin
        #(PERIOD);
        check($sformatf("done low one clock after start (%0.2f)", clocks), done === 1'b0);
      end
      begin
        #(start_ns);
        start = 1'b0;
      end
    join
    wait (done === 1'b1);
    #1;
    check($sformatf("code %0d for %0.2f clocks, count mode %0d, start %0.0f ns (expected %0d)",
                    code, clocks, half, start_ns, expected_code(clocks, half)),
          code === 7'(expected_code(clocks, half)));
    check($sformatf("conversion time %0.2f us", ($realtime - started) / 1000.0),
          $realtime - started < 40000.0);
    wait (start === 1'b0);
  endtask

  initial begin
    #10 pd = 1'b1;
    #600;
    check("outputs known in power-down",
          (^{divider_en, sample, hold_clear, ramp_reset, code, done}) !== 1'bx);
    check("power-down state", {divider_en, sample, hold_clear, ramp_reset, done} == 5'b00110);
    pd = 1'b0;
    #1000;

    convert(64.3, 0, PERIOD);
    convert(10.3, 0, PERIOD);
    convert(0.5, 0, PERIOD);
    convert(2.5, 0, PERIOD);
    convert(129.7, 0, PERIOD);
    convert(133.0, 0, PERIOD);

    // a start held for 4 us stays in normal mode
    convert(62.9, 0, 4000.0);
    // a start held until done
    convert(40.2, 0, 30000.0);

    convert(10.3, 1, PERIOD);
    convert(10.7, 1, PERIOD);
    convert(100.2, 1, PERIOD);
    convert(100.6, 1, 4000.0);

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("FAIL time-out");
    $display("%0d passed, %0d failed", checks - failures, failures + 1);
    $finish;
  end

endmodule
