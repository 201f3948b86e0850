# clock nets left to the router
# Each clock gate drives eight registers or fewer, within the kit's fanout limit, and a
# buffer tree under a gate would toggle on every clock that the gate passes.
set_cts_config -skip_nets {clk_logic clk_main clk_start clk_sequence clk_lower clk_upper clk_fall}
