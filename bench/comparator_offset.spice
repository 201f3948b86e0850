comparator input offset at a held level of 0.15 V, and crossing delay at the ramp slope
.include $ROOT/circuit/comparator.spice

.param level=0.15 lead=0.05 slope=9.333e3
.csparam level={level}
.csparam start={level-lead}
.csparam finish={(lead+0.012)/slope}

* supply and bias stand-in
vdd_source vdd_source 0 {vdd}
rdd vdd_source vdd 10
vss vss 0 0
xbias vbc vbc vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibias vbc 0 50n
vpd pd 0 0

* inputs: swept through closed switches, which open at 2 ns for the ramp
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e15
vrelease hold_on 0 pwl(0 1 1n 1 2n 0)
vplus plus_source 0 {level}
splus plus plus_source hold_on 0 release
vminus minus_source 0 {level}
sminus minus minus_source hold_on 0 release

* ramp node of 1.07 pF with the comparator's own 9 fF, 1 pF hold
cramp plus 0 1.061p
iramp 0 plus pwl(0 0 1n 0 2n 9.987n)
chold minus 0 1p

xdut plus minus out vbc pd 0 vdd vss comparator
cout out 0 5f

.control
set num_threads=1

* trip point of plus, interpolated between sweep points
* a coarse sweep brackets the trip, and a fine one repeats the 5 uV points of a sweep over the
* whole range from one coarse step below the bracket to one above it, so the interpolation is
* the same.
let low = level - 0.01
let high = level + 0.01
let coarse = 100u
dc vplus $&low $&high $&coarse
let share = v(out)/v(vdd)
let last = length(share) - 1
let above = 0
while above <= last
  if share[above] >= 0.5
    break
  end
  let above = above + 1
end
if above = 0 | above > last
  echo "error: out never crosses vdd/2 in the sweep"
  quit 1
end

* fine window
let first = above - 2
if first < 0
  let first = 0
end
let final = above + 1
if final > last
  let final = last
end
let from = low + coarse*first
let to = low + coarse*final
dc vplus $&from $&to 5u
let share = v(out)/v(vdd)
let trip = -1
meas dc trip when share=0.5 rise=1
if trip > 0
  let offset = (trip - level)*1e3
  echo "offset_mv = $&offset"
else
  echo "error: out never crosses vdd/2 in the sweep"
end

* ramp released 50 mV below the held level
alter vplus dc = $&start
tran 2n $&finish
let difference = v(plus)-v(minus)
let crossing = -1
meas tran crossing when difference=0 rise=1
let share = v(out)/v(vdd)
let flip = -1
meas tran flip when share=0.5 rise=1
if crossing > 0 & flip > 0
  let delay = (flip - crossing)*1e9
  echo "delay_ns = $&delay"
else
  echo "error: no crossing or no output edge in the ramp"
end
.endc
.end
