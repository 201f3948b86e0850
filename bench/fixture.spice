* the tag around ramp_adc: source impedances, pins and loads
* the deck sets the levels, the trim, the mode, pd release, the clock windows and the starts.
* clock windows open and close 200 ns into a clock period, while the raw clock is low.
* every edge is timed at half the supply. a deck that stops at done stops at vstop, above
* that level, so the last edge is always inside the run.

.csparam vmeasure={vdd/2} vstop={0.8*vdd}

* third conversion, off unless a deck sets it
* the last .param of a name wins wherever it stands, so a deck sets these after including the
* fixture. the third conversion has no clock window of its own: one of the first two spans it.
.param level3={level2} t_level3={t_level2+1} t_start3={t_start2+1}

vrect_src vrect_s 0 pwl(0 {level} {t_level2} {level} {t_level2+1u} {level2}
+ {t_level3} {level2} {t_level3+1u} {level3})
rrect vrect_s vrect 1k
crect vrect 0 24p

vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 10
vlogic_src vlogic_s 0 {vdd}
rlogic vlogic_s vdd_logic 10

vclk_raw clk_raw 0 pulse(0 {vdd} 0 5n 5n 120n 250n)
vclk_window clk_window 0 pwl(0 0 {t_clock} 0 {t_clock+1n} 1 {t_clock_end} 1 {t_clock_end+1n} 0
+ {t_clock2} 0 {t_clock2+1n} 1 {t_clock2_end} 1 {t_clock2_end+1n} 0)
bclk clk_s 0 v=v(clk_raw)*v(clk_window)
rclk clk_s clk 1k

vstart_src start_s 0 pwl(0 0 {t_start} 0 {t_start+5n} {vdd} {t_start+start_len} {vdd} {t_start+start_len+5n} 0
+ {t_start2} 0 {t_start2+5n} {vdd} {t_start2+start_len} {vdd} {t_start2+start_len+5n} 0
+ {t_start3} 0 {t_start3+5n} {vdd} {t_start3+start_len} {vdd} {t_start3+start_len+5n} 0)
rstart start_s start 1k
* pd_start=0 starts a deck at the converter's settled operating point, with pd low
.param pd_start=1
vpd_src pd_s 0 pwl(0 {vdd*pd_start} {t_wake} {vdd*pd_start} {t_wake+5n} 0)
rpd pd_s pd 1k
vcount_src count_s 0 {vdd*count_mode}
rcount count_s count_mode 1k

* reference sink that stops at vss
bsink iref 0 i=10n*(1-exp(-max(v(iref),0)/0.026))
cref iref 0 1p

vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}

xadc vrect iref clk start pd count_mode trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 done vdd vdd_logic 0 ramp_adc

* power-down state
* the hold and the ramp start at vss, where hold_clear and ramp_reset keep them in
* power-down. the co-simulated logic raises those two only after its first events, so both
* nodes would float in the operating point, which then fails at ss_cold.
.ic v(xadc.hold)=0 v(xadc.xcore.ramp)=0

cl0 code0 0 5f
cl1 code1 0 5f
cl2 code2 0 5f
cl3 code3 0 5f
cl4 code4 0 5f
cl5 code5 0 5f
cl6 code6 0 5f
cld done 0 5f
