sampler and divider, one sample held for 35 us
.include $ROOT/circuit/divider.spice
.include $ROOT/circuit/sampler.spice

.param start=1u sample_time=2.5u en_extra=250n hold_time=35u edge=5n
.param finish={start+sample_time+hold_time}
.param lsb={0.0175*2/15}
.csparam level={vrect}
.csparam opened={start+sample_time+100n}
.csparam final={finish-1n}
.csparam start={start}
.csparam finish={finish}
.csparam lsb={lsb}

* supplies
vrect_source rect_source 0 {vrect}
rrect rect_source vrect 1k
crect vrect 0 24p
vdd_source vdd_source 0 {vdd}
rdd vdd_source vdd 10

* controls
vclear_source clear_source 0 pulse({vdd} 0 {start} {edge} {edge} 1 2)
rclear clear_source clear 1k
ven_source en_source 0 pulse(0 {vdd} {start} {edge} {edge} {sample_time+en_extra-edge} 1)
ren en_source en 1k
vsample_source sample_source 0 pulse(0 {vdd} {start} {edge} {edge} {sample_time-edge} 1)
rsample sample_source sample 1k

xdivider vrect tap en 0 divider
xsampler tap hold sample clear vdd 0 sampler
cload hold 0 5f

.option method=gear reltol=1e-4
.tran 2n {finish} 0 20n

.control
set num_threads=1
save v(hold) i(vdd_source)
run

* hold once the switch has opened, and at the end
meas tran hold_opened find v(hold) at=$&opened
meas tran hold_final find v(hold) at=$&final
meas tran supply_charge integ i(vdd_source) from=$&start to=$&finish

let held_error = (hold_final - level*2/15)/lsb
let droop = (hold_final - hold_opened)/lsb
let doubler = -supply_charge/(finish-start)*1e6
echo "held_error_lsb = $&held_error"
echo "droop_lsb = $&droop"
echo "doubler_ua = $&doubler"
.endc
.end
