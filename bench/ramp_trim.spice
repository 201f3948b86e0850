ramp current at every trim code
.include $ROOT/circuit/ramp_source.spice
.include $ROOT/circuit/bias.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* trim pins through the pad resistance
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
rbit0 bit0 trim0 1k
rbit1 bit1 trim1 1k
rbit2 bit2 trim2 1k
rbit3 bit3 trim3 1k
rbit4 bit4 trim4 1k

* reference sink with 1 pF on the pin, no compliance below vss
bsink iref 0 i=10n*(1-exp(-max(v(iref),0)/0.026))
cpin iref 0 1p

* ramp held mid-range
vhold ramp 0 0.15

* block under test
xsource iref ramp pd trim0 trim1 trim2 trim3 trim4 vbp vcp vdd 0 ramp_source
xbias vbp pd vcp vbc vdd 0 bias
* comparator tail on the bias line
xtail tail vbc vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=20
vtail tail 0 0.4

.option method=gear reltol=1e-4

.control
set num_threads=1

* no transient fallback for a failed operating point
* ngspice would otherwise take the operating point from a transient and say nothing.
optran 1 1 1 0 10u 0

let supply = @vdd[dc]
let current = vector(32)
let drift = vector(32)
* each code from a fresh operating point
let code = 0
while code < 32
  let k = 0
  while k < 5
    let level = supply * (floor(code/2^k) - 2*floor(code/2^(k+1)))
    alter vbit$&k dc = $&level
    let k = k + 1
  end
  * an operating point alone can leave the current 1e-5 off, because newton stops early on the
  * all but floating pin node iref. the transient lets the pin settle.
  tran 1u 60u 20u
  if $sim_status > 0
    echo "error: simulation failed at trim code $&code"
    quit 1
  end
  let early = mean(i(vhold)[0,floor(length(time)/2)-1])
  let late = mean(i(vhold)[floor(length(time)/2),length(time)-1])
  let current[code] = late
  let drift[code] = abs(late/early - 1)
  let code = code + 1
end

* a code whose current still moves between the two halves of its window has not settled.
let worst_drift = maximum(drift)
if worst_drift > 1e-4
  echo "error: ramp current not settled, drift $&worst_drift"
  quit 1
end

* figures in percent of code 16
let nominal = current[16]
let steps = 100 * (current[1,31] - current[0,30]) / nominal
let span = 100 * (current[31] - current[0]) / nominal
let step_max = maximum(steps)
let step_min = minimum(steps)
let nominal_na = nominal * 1e9
echo "current_code16_na = $&nominal_na"
echo "span_pct = $&span"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
.endc
.end
