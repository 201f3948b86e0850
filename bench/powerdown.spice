ramp_adc power-down current with the clock running at {vrect}
.param level={vrect} level2={vrect} t_level2=1 trim=16 count_mode=0
.param t_wake=1 t_clock=0.2u t_clock_end=5.2u t_clock2=6 t_clock2_end=7
.param t_start=2 t_start2=3 start_len=250n
.csparam running_from=2.2u running_to=5.2u stopped_from=6.2u stopped_to=9.2u
.include $ROOT/circuit/ramp_adc.spice
.include $ROOT/bench/fixture.spice
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save all @n.xadc.xpower.xheader.nsg13_hv_pmos[ids]
tran 50n 9.2u 0 200n

* currents with the clock running, then stopped
meas tran m_idd avg i(vdd_src) from=$&running_from to=$&running_to
meas tran m_ilogic avg i(vlogic_src) from=$&running_from to=$&running_to
meas tran m_irect avg i(vrect_src) from=$&running_from to=$&running_to
meas tran m_ilogic_stopped avg i(vlogic_src) from=$&stopped_from to=$&stopped_to

* share of the gated logic, through the off header
meas tran m_iheader avg @n.xadc.xpower.xheader.nsg13_hv_pmos[ids] from=$&running_from to=$&running_to
meas tran m_gated avg v(xadc.gated) from=$&running_from to=$&running_to

let supply_na = -(m_idd + m_ilogic + m_irect)*1e9
let analog_na = -m_idd*1e9
let vrect_na = -m_irect*1e9
let logic_na = -m_ilogic*1e9
let gated_logic_na = abs(m_iheader)*1e9
let always_on_na = logic_na - gated_logic_na
let gated_rail_mv = m_gated*1e3
let clock_gate_na = -(m_ilogic - m_ilogic_stopped)*1e9
echo "supply_na = $&supply_na"
echo "analog_na = $&analog_na"
echo "vrect_na = $&vrect_na"
echo "logic_na = $&logic_na"
echo "always_on_na = $&always_on_na"
echo "gated_logic_na = $&gated_logic_na"
echo "gated_rail_mv = $&gated_rail_mv"
echo "clock_gate_na = $&clock_gate_na"
rusage cputime
.endc
.end
