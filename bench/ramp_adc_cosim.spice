* ramp_adc for the whole-converter benches
* The analog blocks are the leaf cells on transistors. The control logic is the synthesised
* gate netlist of adc_ctrl and the always-on cells run in Icarus through d_cosim, because ngspice stops with "timestep
* too small" within a few clocks when the logic runs as transistors (doc/failures.rst). Its
* outputs reach the analog blocks and the pins through kit buffers on vdd_logic.

.subckt ramp_adc vrect iref clk start pd count_mode trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 done vdd vdd_logic vss
xdivider vrect tap divider_en vss divider
xsampler tap hold sample hold_clear vdd vss sampler
xcore iref hold cmp ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss ramp_core

* control logic
alogic_in [clk start pd count_mode cmp] [clk_d start_d pd_d count_d cmp_d] logic_in
alogic [clk_d start_d pd_d count_d cmp_d] [en_d sample_d clear_d reset_d done_d
+ c0_d c1_d c2_d c3_d c4_d c5_d c6_d] logic
alogic_out [en_d sample_d clear_d reset_d done_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d]
+ [en_a sample_a clear_a reset_a done_a c0_a c1_a c2_a c3_a c4_a c5_a c6_a] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/adc_ctrl/adc_ctrl.vvp"]
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

* output drivers
xbuf_en divider_en en_a vdd_logic vss sg13g2_buf_1
xbuf_sample sample sample_a vdd_logic vss sg13g2_buf_1
xbuf_clear hold_clear clear_a vdd_logic vss sg13g2_buf_1
xbuf_reset ramp_reset reset_a vdd_logic vss sg13g2_buf_1
xbuf_done done done_a vdd_logic vss sg13g2_buf_1
xbuf_c0 code0 c0_a vdd_logic vss sg13g2_buf_1
xbuf_c1 code1 c1_a vdd_logic vss sg13g2_buf_1
xbuf_c2 code2 c2_a vdd_logic vss sg13g2_buf_1
xbuf_c3 code3 c3_a vdd_logic vss sg13g2_buf_1
xbuf_c4 code4 c4_a vdd_logic vss sg13g2_buf_1
xbuf_c5 code5 c5_a vdd_logic vss sg13g2_buf_1
xbuf_c6 code6 c6_a vdd_logic vss sg13g2_buf_1

* pin wiring and logic input load
xclk_wire clk vss cparasitic c=20f
xstart_wire start vss cparasitic c=20f
xpd_wire pd vss cparasitic c=40f
xcmp_wire cmp vss cparasitic c=15f
.ends ramp_adc
