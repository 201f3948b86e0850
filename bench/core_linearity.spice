ramp_core comparator edge time against the held level, 0.02 to 0.30 V
.param open=0.5u release=0.75u clocks=150 edge=5n
.csparam release={release}
.csparam finish={release+clocks*250n}
.csparam supply={vdd}

* supply
vdd_source vdd_source 0 {vdd}
rdd vdd_source vdd 10
vss vss 0 0

* pins through 1 kOhm, trim 16
vpd_source pd_source 0 0
rpd pd_source pd 1k
vtrim_source trim_source 0 {vdd}
rtrim4 trim_source trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
vreset_source reset_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
rreset reset_source ramp_reset 1k
vsample_source sample_source 0 pwl(0 {2*vdd} {open} {2*vdd} {open+edge} 0)
rsample sample_source sample 1k

* one core for each level
* the hold node copies the sampler's: 1 pF cap_cmim, a thick-oxide switch from a tap of 250 kOhm
* with its gate at twice vdd as the doubler drives it, and the off clear switch. the switch opens
* one clock before the ramp is released, as in a conversion.
.subckt level_core iref cmp sample ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss params: level=0.1
vlevel level_source vss {level}
rtap level_source tap 250k
xswitch tap sample hold vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold hold vss cap_cmim w=25.8u l=25.8u
xhold_wire hold vss cparasitic c=10f
xclear hold vss vss vss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
bsink iref vss i=10n*(1-exp(-max(v(iref),0)/0.026))
cpin iref vss 1p
xcore iref hold cmp ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss ramp_core
xcmp_wire cmp vss cparasitic c=15f
xsync_load sync cmp vdd vss sg13g2_inv_1
.ends level_core

x1 iref1 cmp1 sample ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss level_core level=0.02
x2 iref2 cmp2 sample ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss level_core level=0.053
x3 iref3 cmp3 sample ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss level_core level=0.09
x4 iref4 cmp4 sample ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss level_core level=0.13
x5 iref5 cmp5 sample ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss level_core level=0.17
x6 iref6 cmp6 sample ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss level_core level=0.21
x7 iref7 cmp7 sample ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss level_core level=0.25
x8 iref8 cmp8 sample ramp_reset pd trim0 trim1 trim2 trim3 trim4 vdd vss level_core level=0.30

* a 1e13 Ohm shunt on every node lets the operating point of the eight powered cores converge
* at ss, 1.32 V and 0 C, where it otherwise fell back to a transient that left the first ramp
* 17 clocks late. it takes 30 fA from the ramp, under 0.001% of the ramp current.
.option method=gear reltol=1e-4 rshunt=1e13

.control
set num_threads=1
save v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7) v(cmp8)
+ v(x1.hold) v(x2.hold) v(x3.hold) v(x4.hold) v(x5.hold) v(x6.hold) v(x7.hold) v(x8.hold)
+ v(x1.xcore.ramp) v(x2.xcore.ramp) v(x3.xcore.ramp) v(x4.xcore.ramp)
+ v(x5.xcore.ramp) v(x6.xcore.ramp) v(x7.xcore.ramp) v(x8.xcore.ramp)
tran 10n $&finish 0 100n

let vhalf = supply/2
let held = vector(8)
let edge = vector(8)
let crossing = vector(8)
let dropouts = 0
foreach k 1 2 3 4 5 6 7 8
  let index = $k - 1

* held level once the switch has opened
  let at = release - 10n
  meas tran m_held find v(x{$k}.hold) at=$&at
  let held[index] = m_held

* first rising edge, then any fall back
  let m_edge = -1
  meas tran m_edge when v(cmp{$k})=$&vhalf rise=1 from=$&release
  let m_cross = -1
  meas tran m_cross when v(x{$k}.xcore.ramp)=$&m_held rise=1 from=$&release
  if m_edge < 0 | m_cross < 0
    echo "error: no comparator edge or no ramp crossing at level $k"
    quit 1
  end
  let edge[index] = (m_edge - release)/250n
  let crossing[index] = (m_cross - release)/250n
  let edge_clk = edge[index]
  let cross_clk = crossing[index]
  echo "level $k held $&m_held V, ramp crossing $&cross_clk clocks, comparator edge $&edge_clk clocks"
  let settled = m_edge + 250n
  meas tran m_low min v(cmp{$k}) from=$&settled to=$&finish
  if m_low < vhalf
    let dropouts = dropouts + 1
  end
end

if dropouts > 0
  echo "error: the comparator fell back at $&dropouts levels with the ramp above the hold"
  quit 1
end

* best straight line through the edge times
let mean_level = mean(held)
let mean_edge = mean(edge)
let slope = mean((held - mean_level)*(edge - mean_edge))/mean((held - mean_level)^2)
let residual = edge - mean_edge - slope*(held - mean_level)
let inl_lsb = maximum(abs(residual))

* delay at 53 mV and at 0.30 V
let delay_low_clk = edge[1] - crossing[1]
let delay_high_clk = edge[7] - crossing[7]
let delay_spread_clk = delay_low_clk - delay_high_clk
let delay_low_ns = delay_low_clk*250
let delay_high_ns = delay_high_clk*250
let ramp_top = maximum(v(x8.xcore.ramp))

echo "inl_lsb = $&inl_lsb"
echo "delay_spread_clk = $&delay_spread_clk"
echo "delay_53mv_ns = $&delay_low_ns"
echo "delay_300mv_ns = $&delay_high_ns"
echo "ramp_top_v = $&ramp_top"
rusage cputime
.endc
.end
