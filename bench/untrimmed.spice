ramp_adc gain and offset at trim 16 from conversions at 0.4 V and 2.05 V
.param level=0.4 level2=2.05 t_level2=30u trim=16 count_mode=0
.param t_wake=0.2u t_clock=0.2u t_clock_end=73.2u t_clock2=86 t_clock2_end=87
.param t_start=21.03u t_start2=32.03u start_len=250n
.csparam low=0.4 high=2.05 supply={vdd}
.include $ROOT/bench/ramp_adc_cosim.spice
.include $ROOT/bench/fixture.spice
.param pd_start=0
.option method=trap klu

.control
set num_threads=1
tran 50n 73u 0 200n

* comparator edge after each ramp release
meas tran m_release1 when v(xadc.ramp_reset)=$&vmeasure fall=1
meas tran m_edge1 when v(xadc.cmp)=$&vmeasure rise=1 from=$&m_release1
meas tran m_release2 when v(xadc.ramp_reset)=$&vmeasure fall=2
meas tran m_edge2 when v(xadc.cmp)=$&vmeasure rise=1 from=$&m_release2
meas tran m_done2 when v(done)=$&vmeasure rise=2

let code_low = (m_edge1 - m_release1)/250n - 14
let code_high = (m_edge2 - m_release2)/250n - 14
let gain = (code_high - code_low)/((high - low)/17.5m)
let fs_error_pct = 100*(gain - 1)
let offset_lsb = code_low - gain*low/17.5m + 14
if code_low < 1 or code_high > 126
  echo "error: codes $&code_low and $&code_high are not both on scale"
else
  echo "code_low = $&code_low"
  echo "code_high = $&code_high"
  echo "fs_error_pct = $&fs_error_pct"
  echo "offset_lsb = $&offset_lsb"
end
rusage cputime
.endc
.end
