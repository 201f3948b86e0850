ramp_adc first conversion after power-down, started two clocks after pd falls, against a settled one at {vrect}
.param level={vrect} level2={vrect} t_level2=1 trim=16 count_mode=0
.param t_wake=0.2u t_clock=0.2u t_clock_end=97.2u t_clock2=200 t_clock2_end=201
.param t_start=0.73u t_start2=58.03u start_len=250n
.csparam supply={vdd} pd_fall={t_wake}
.include $ROOT/bench/ramp_adc_cosim.spice
.include $ROOT/bench/fixture.spice
.option method=trap klu

.control
set num_threads=1
tran 50n 97u 0 200n

* the first start comes within the wake time and is held until it ends
meas tran m_start1 when v(start)=$&vmeasure rise=1
meas tran m_sample1 when v(xadc.sample)=$&vmeasure rise=1

* comparator edge after each ramp release
meas tran m_release1 when v(xadc.ramp_reset)=$&vmeasure fall=1
meas tran m_edge1 when v(xadc.cmp)=$&vmeasure rise=1 from=$&m_release1
meas tran m_release2 when v(xadc.ramp_reset)=$&vmeasure fall=2
meas tran m_edge2 when v(xadc.cmp)=$&vmeasure rise=1 from=$&m_release2
meas tran m_done2 when v(done)=$&vmeasure rise=2

let first = (m_edge1 - m_release1)/250n - 14
let settled = (m_edge2 - m_release2)/250n - 14
let code_error_lsb = first - settled
let start_us = (m_start1 - pd_fall)*1e6
let wake_us = (m_sample1 - pd_fall)*1e6
let release_us = (m_release1 - pd_fall)*1e6
if settled < 1 or settled > 126
  echo "error: settled code $&settled is off scale at this level"
else
  echo "code_first = $&first"
  echo "code_settled = $&settled"
  echo "code_error_lsb = $&code_error_lsb"
  echo "start_us = $&start_us"
  echo "wake_us = $&wake_us"
  echo "release_us = $&release_us"
end
rusage cputime
.endc
.end
