follower loop gain of the reference mirror
.include $ROOT/circuit/ramp_source.spice
.include $ROOT/circuit/bias.spice

vdd vdd 0 {vdd}
vpd pd 0 0
* trim code 16
vbit0 trim0 0 0
vbit1 trim1 0 0
vbit2 trim2 0 0
vbit3 trim3 0 0
vbit4 trim4 0 {vdd}

* reference sink and pin capacitance, each through a current probe
vprobecap iref pincap 0
cpin pincap 0 1p
vprobesink iref pinsink 0
bsink pinsink 0 i=10n*(1-exp(-max(v(pinsink),0)/0.026))

* loop cut by current injection at the pin
* the reference leg drives the pin as a current source and the follower senses it with a gate,
* so the injected current splits into what the bench loads carry and what the mirror returns.
iinject 0 iref dc 0 ac 1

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
ac dec 50 1 100meg
let loaded = i(vprobecap) + i(vprobesink)
let mirror = loaded - 1
let loop = -mirror / loaded
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
let crossing = -1
let crossing_phase = 0
meas ac crossing when gain=1 fall=1
meas ac crossing_phase find phase when gain=1 fall=1
if crossing < 0
  echo "error: the loop gain never falls through unity"
  quit 1
end
let margin = 180 + crossing_phase
echo "unity_gain_hz = $&crossing"
echo "phase_margin_deg = $&margin"
.endc
.end
