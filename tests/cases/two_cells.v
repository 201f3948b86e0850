module adc_ctrl(clk_logic, start, reset_n, count_mode, cmp, divider_en, sample, hold_release, ramp_run, code, done);
  input clk_logic;
  input start;
  input reset_n;
  input count_mode;
  input cmp;
  output divider_en;
  output sample;
  output hold_release;
  output ramp_run;
  output [6:0] code;
  output done;
  wire _0_;
  sg13g2_nand2_1 _1_ (
    .A(clk_logic),
    .B(start),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(done)
  );
  sg13g2_nor4_1 _3_ (
    .A(reset_n),
    .B(count_mode),
    .C(cmp),
    .D(_0_),
    .Y(divider_en)
  );
  wire [6:0] _4_;
  sg13g2_inv_1 _5_ (
    .A(cmp),
    .Y(sample)
  );
  sg13g2_inv_1 _6_ (
    .A(reset_n),
    .Y(hold_release)
  );
  sg13g2_inv_1 _7_ (
    .A(_0_),
    .Y(_4_[0])
  );
  sg13g2_buf_1 _8_ (
    .A(_0_),
    .X(_4_[1])
  );
  sg13g2_tielo _9_ (
    .L_LO(code[2])
  );
  sg13g2_tielo _10_ (
    .L_LO(code[3])
  );
  sg13g2_tielo _11_ (
    .L_LO(code[4])
  );
  sg13g2_tielo _12_ (
    .L_LO(code[5])
  );
  sg13g2_tielo _13_ (
    .L_LO(code[6])
  );
  assign ramp_run = _0_;
  assign code[1:0] = _4_[1:0];
endmodule
