`timescale 1ns / 1ps

// comparator stand-in: rises a set number of clocks after ramp release, and
// can drop back for a while to imitate chatter near the crossing
module adc_ctrl_comparator #(
    parameter real PERIOD = 250.0
) (
    input  wire  ramp_reset,
    output logic cmp
);

  real crossing = 1000.0;
  real high_for = 0.0;
  real low_for = 0.0;
  int ramps = 0;

  initial cmp = 1'b0;

  function automatic bit ramping(int ramp);
    return ramp_reset === 1'b0 && ramp == ramps;
  endfunction

  task automatic arm(int ramp, real clocks, real high, real low);
    #(clocks * PERIOD);
    if (ramping(ramp)) begin
      cmp = 1'b1;
      if (high > 0.0) begin
        #(high * PERIOD);
        if (ramping(ramp)) cmp = 1'b0;
        #(low * PERIOD);
        if (ramping(ramp)) cmp = 1'b1;
      end
    end
  endtask

  always @(negedge ramp_reset) begin
    ramps++;
    fork
      arm(ramps, crossing, high_for, low_for);
    join_none
  end

  always @(posedge ramp_reset) cmp = 1'b0;

endmodule
