* leaf cells (divider, sampler, ramp_core, adc_ctrl) come with the deck
.include logic_power.spice

.subckt ramp_adc vrect iref clk start pd count_mode trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 done vdd vdd_logic vss
xdivider vrect tap divider_en vss divider
xsampler tap hold sample hold_clear vdd vss sampler
xcore iref hold cmp ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss ramp_core
xctrl clk_logic reset_n start count_mode cmp divider_en sample hold_release ramp_run
+ code0 code1 code2 code3 code4 code5 code6 done gated vss adc_ctrl
xpower clk pd hold_release ramp_run divider_en sample code0 code1 code2 code3
+ code4 code5 code6 done clk_logic reset_n hold_clear ramp_reset gated vdd_logic vss logic_power

* pin wiring to the macro edge
xclk_wire clk vss cparasitic c=20f
xstart_wire start vss cparasitic c=20f
xpd_wire pd vss cparasitic c=40f
xcmp_wire cmp vss cparasitic c=10f
.ends ramp_adc
