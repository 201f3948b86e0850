comparator input-referred noise at its trip point, plus kT/C of the hold capacitor
.include $ROOT/circuit/comparator.spice

* ngspice has no periodic noise analysis, so this is a schematic estimate: .noise on the
* comparator held at its trip point, integrated over 1 Hz to 1 GHz at stage2 and divided
* by the dc gain to that node, plus kT/C of the 1 pF hold capacitor.

.param level=0.15 hold=1p lsb=2.333m
.csparam level={level}
.csparam hold={hold}
.csparam lsb={lsb}

* supply and bias stand-in
vdd_source vdd_source 0 {vdd}
rdd vdd_source vdd 10
vss vss 0 0
xbias vbc vbc vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibias vbc 0 50n
vpd pd 0 0

vplus plus 0 dc {level} ac 1
vminus minus 0 {level}
xdut plus minus out vbc pd 0 vdd vss comparator
cout out 0 5f

* run temperature in celsius, for kT/C
btemperature celsius 0 v=temper

.option sparse
.control
set num_threads=1

* trip point of plus
let low = level - 0.01
let high = level + 0.01
dc vplus $&low $&high 5u
let share = v(out)/v(vdd)
let trip = -1
meas dc trip when share=0.5 rise=1
if trip < 0
  echo "error: out never crosses vdd/2 in the sweep"
  quit
end
alter vplus dc = $&trip

op
let kelvin = v(celsius) + 273.15
let ktc = sqrt(1.380649e-23*kelvin/hold)*1e6
set ktc_value = $&ktc

* gain from plus to stage2 at the trip point
ac lin 1 1 1
let gain = abs(v(xdut.stage2))
echo "dc_gain = $&gain"
set gain_value = $&gain

noise v(xdut.stage2) vplus dec 20 1 1g
setplot noise2
let comparator = onoise_total/$gain_value*1e6
let ktc = $ktc_value
let total = sqrt(comparator^2 + ktc^2)*1e-6/lsb
echo "comparator_noise_uv = $&comparator"
echo "ktc_uv = $&ktc"
echo "input_noise_lsb = $&total"
.endc
.end
