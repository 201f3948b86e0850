.subckt logic_power clk pd hold_release ramp_run divider_en sample code0 code1 code2 code3
+ code4 code5 code6 done clk_logic reset_n hold_clear ramp_reset gated vdd_logic vss

* header
* thick oxide, so the off header leaks a few pA where thin oxide would leak the 0.6 uA the
* gated cells draw at ff_hot.
xheader gated pd vdd_logic vdd_logic sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; recharges the decap between clock edges
xdecap gated vss cap_cmim w=25u l=25u ; 0.94 pF holds the rail through a clock edge

* output clamps, on in power-down
* every clamp pulls to vss. an output clamped high would forward-bias its driver's pmos
* drain into the unpowered n-well and power the gated cells from the clamp, so hold_clear
* and ramp_reset come active low from the gated logic and are inverted on vdd_logic.
xclamp_en divider_en pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclamp_sample sample pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclamp_hold hold_release pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclamp_ramp ramp_run pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclamp_c0 code0 pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclamp_c1 code1 pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclamp_c2 code2 pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclamp_c3 code3 pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclamp_c4 code4 pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclamp_c5 code5 pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclamp_c6 code6 pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclamp_done done pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* always-on cells, own row and n-well on vdd_logic
* the two reset flip-flops are clocked on falling clock edges, half a clock from the gated
* logic's edges, and their nand3 stops their clock once reset_n is high, so an idle converter
* clocks only the inverter and the gated logic's main clock gate.
xpd_inverter pd_n pd vdd_logic vss sg13g2_inv_1
xclock_gate clk_n clk pd_n vdd_logic vss sg13g2_nand2_1
xclock_inverter clk_logic clk_n vdd_logic vss sg13g2_inv_1
xreset_gate reset_clock clk pd_n reset_n_n vdd_logic vss sg13g2_nand3_1
xreset_first reset_meta reset_meta_n reset_clock pd_n pd_n vdd_logic vss sg13g2_dfrbp_1
xreset_second reset_n reset_n_n reset_clock reset_meta pd_n vdd_logic vss sg13g2_dfrbp_1
xhold_inverter hold_clear hold_release vdd_logic vss sg13g2_inv_1
xramp_inverter ramp_reset ramp_run vdd_logic vss sg13g2_inv_1
.ends logic_power
