adc_ctrl and its always-on cells on transistors over the first clocks after a start
.include $ROOT/circuit/logic_power.spice
.csparam vmeasure={vdd/2}
.option method=gear reltol=1e-5 klu

vlogic_src vlogic_s 0 {vdd}
rlogic vlogic_s vdd_logic 10
vclk_raw clk_raw 0 pulse(0 {vdd} 0 5n 5n 120n 250n)
vclk_window clk_window 0 pwl(0 0 0.45u 0 0.451u 1)
bclk clk_s 0 v=v(clk_raw)*v(clk_window)
rclk clk_s clk 1k
vstart start_s 0 pwl(0 0 1.03u 0 1.035u {vdd} 1.28u {vdd} 1.285u 0)
rstart start_s start 1k
vpd pd_s 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0)
rpd pd_s pd 1k
vcount count_mode 0 0
vcmp cmp 0 0

xctrl clk_logic reset_n start count_mode cmp divider_en sample hold_release ramp_run
+ code0 code1 code2 code3 code4 code5 code6 done gated 0 adc_ctrl
xpower clk pd hold_release ramp_run divider_en sample code0 code1 code2 code3
+ code4 code5 code6 done clk_logic reset_n hold_clear ramp_reset gated vdd_logic 0 logic_power
cl0 code0 0 5f
cl1 code1 0 5f
cl2 code2 0 5f
cl3 code3 0 5f
cl4 code4 0 5f
cl5 code5 0 5f
cl6 code6 0 5f
cld done 0 5f
cen divider_en 0 5f
csa sample 0 5f
ccl hold_clear 0 5f
crr ramp_reset 0 5f

.control
set num_threads=1
save v(start) i(vlogic_src)
tran 10n 3.1u 0 1n

* charge from the start edge over the next 8 clocks
* the start comes within the wake time, so these clocks run the wake count with the start held.
meas tran m_start when v(start)=$&vmeasure rise=1
let m_end = m_start + 8*250n
meas tran m_charge integ i(vlogic_src) from=$&m_start to=$&m_end
let charge_pc_per_clock = -m_charge/8*1e12
let logic_ua = -m_charge/(m_end - m_start)*1e6
echo "charge_pc_per_clock = $&charge_pc_per_clock"
echo "logic_ua = $&logic_ua"
.endc
.end
