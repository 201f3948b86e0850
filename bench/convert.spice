ramp_adc one conversion at {vrect}
.param level={vrect} level2={vrect} t_level2=1 trim=16 count_mode=0
.param t_wake=0.2u t_clock=0.2u t_clock_end=1 t_clock2=2 t_clock2_end=3
.param t_start=21.03u t_start2=4 start_len=250n
.csparam level={vrect} supply={vdd}
.include $ROOT/bench/ramp_adc_cosim.spice
.include $ROOT/bench/fixture.spice
.param pd_start=0
.option method=trap klu

.control
set num_threads=1
stop when v(done) > $&vstop
tran 50n 61u 0 200n

* timing
meas tran m_start when v(start)=$&vmeasure rise=1
meas tran m_done when v(done)=$&vmeasure rise=1
meas tran m_release when v(xadc.ramp_reset)=$&vmeasure fall=1
meas tran m_edge when v(xadc.cmp)=$&vmeasure rise=1 from=$&m_release

* code after done
let read_at = m_done - 10n
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5 code6
  meas tran m_bit find v($bit) at=$&read_at
  if m_bit > vmeasure
    let code = code + weight
  end
  let weight = weight * 2
end

* supply current over the conversion
meas tran m_idd avg i(vdd_src) from=$&m_start to=$&m_done
meas tran m_ilogic avg i(vlogic_src) from=$&m_start to=$&m_done
meas tran m_irect avg i(vrect_src) from=$&m_start to=$&m_done

* designed code, floored like the converter's
let designed = floor(level/17.5m) - 14
let fraction = (m_edge - m_release)/250n - 14
let code_error_lsb = code - designed
let code_error_pct = 100*code_error_lsb/designed
let conversion_us = (m_done - m_start)*1e6
* the logic runs in Icarus, so only its output buffers draw from vdd_logic here
let analog_ua = -(m_idd + m_irect)*1e6
let buffer_ua = -m_ilogic*1e6
let vrect_ua = -m_irect*1e6

if code < 1 or code > 126
  echo "error: code $&code is off scale at this level"
else
  echo "code = $&code"
  echo "code_fraction = $&fraction"
  echo "code_error_lsb = $&code_error_lsb"
  echo "code_error_pct = $&code_error_pct"
  echo "conversion_us = $&conversion_us"
  echo "analog_ua = $&analog_ua"
  echo "buffer_ua = $&buffer_ua"
  echo "vrect_ua = $&vrect_ua"
end
rusage cputime
.endc
.end
