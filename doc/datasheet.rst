ramp_adc datasheet
==================

ramp_adc is a 7-bit single-slope ADC on IHP SG13G2 that measures the supply
which the rectifier of a passive 24 GHz RFID tag delivers (VRECT, 1.0 to
2.2 V), so the tag's control logic starts its erase and program charge pumps
only when the rail can carry them. Full scale is 2.24 V and one LSB is 17.5 mV
of VRECT. After a one-time production trim the full-scale error is within 2%.

Design
------

VRECT is divided by 7.5 in a switched rhigh divider of about 2.2 MOhm and
sampled onto a 1 pF MIM hold capacitor through a thick-oxide switch whose gate
is bootstrapped to about twice VDD. The divider and the switch are open outside
the sample phase, so VRECT carries no current between conversions. A 1.07 pF
MIM integrator is then charged by a cascoded PMOS mirror of the 10 nA
reference current, with five binary trim legs that set the ramp current to
(84 + trim)% of iref. A PMOS-input comparator with a common-source second
stage stops a 7-bit counter when the ramp passes the held sample.

The ramp is released fourteen clocks before code 0, so every code carries a
designed offset of -14 LSB and the comparator's delay, the reset pedestal and
the sampler's error stay on scale at every corner. The host subtracts the
offset code stored in production.

The control logic runs on a rail that a thick-oxide header switches off in
power-down. Its outputs are clamped to their idle levels there. Eight kit
cells stay on: the clock gate and its inverter, the pd inverter, a two-flop
reset synchroniser with the NAND3 that clocks it until it releases, and the two
inverters that turn the logic's active-low outputs into ramp_reset and
hold_clear. Inside the logic, clock gates pass the clock only to the registers
that change, and no clock reaches it in idle.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Content
   * - divider
     - 15 rhigh units, sg13_hv switch at the foot, ratio 2/15
   * - sampler
     - sg13_hv switch with a bootstrapped gate, 1 pF cap_cmim hold, clear switch
   * - ramp_source
     - cascoded PMOS mirror of iref (100 reference units, 84 main units, trim
       legs of 1, 2, 4, 8 and 16 units steered at their cascodes), flipped
       source follower on the gate line
   * - bias
     - 5 nA line, comparator bias of 45 nA, cascode gate line from a
       thick-oxide follower of the mirror's gate line with a degenerated sink
   * - integrator
     - 1.07 pF cap_cmim with its sg13_hv reset switch at the top plate
   * - comparator
     - PMOS pair with a split tail, common-source second stage, output
       inverter, blanking while the ramp is reset
   * - adc_ctrl
     - 23 flip-flops of sg13g2_stdcell on the gated rail: wake count,
       sequence, counter, count mode, done
   * - logic_power
     - sg13_hv_pmos header, 0.94 pF decoupling, sg13_hv_nmos clamps, always-on
       cells

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 25 50

   * - Port
     - Direction
     - Level
     - Function
   * - vrect
     - in
     - 1.0 to 2.2 V
     - harvester rail, measured, and the divider's supply
   * - vdd, vdd_logic, vss
     - supply
     - 1.08 to 1.32 V
     - analog blocks, control logic, ground
   * - iref
     - in
     - 10 nA, sunk by the tag, with 1 pF from iref to vss. With 100 fF or
       less at the pin the reference loop does not settle after pd falls and
       the codes are wrong.
     - reference current, drawn from a PMOS mirror
   * - clk
     - in
     - 4 MHz, VDD levels
     - conversion clock
   * - start
     - in
     - one clock or longer, from three clocks after pd falls
     - rising edge starts a conversion, opens the sample phase and clears
       done. A start within the wake time (80 clocks from the reset
       release, which comes at the second falling clock edge after pd
       falls) is held, and its conversion begins when the wake time ends.
       A held start's done comes up to 80 clocks later than that of a start
       after the wake time.
   * - count_mode
     - in
     - tied low in the tag
     - production count mode, code[6:0] in half LSBs modulo 128
   * - pd
     - in
     - high in power-down
     - switches the logic's rail off, clamps its outputs, gates the clock and
       opens every bias path
   * - trim[4:0]
     - in
     - 16 is nominal
     - ramp current (84 + trim)% of iref
   * - code[6:0]
     - out
     - VDD levels
     - result, valid while done is high. It reads 0 while the counter runs
       and shows the result from the counter's stop, one clock before done
       rises
   * - done
     - out
     - VDD levels
     - rises one clock after the counter stops, falls at the next start

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - VRECT
     - 1.0 V
     -
     - 2.2 V
   * - VDD and VDD_LOGIC
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Clock
     -
     - 4 MHz
     -
   * - iref
     -
     - 10 nA
     -
   * - Capacitance from iref to vss
     -
     - 1 pF
     -
   * - First start after pd falls
     - 3 clocks
     -
     -
   * - Wake time, from the reset release
     -
     - 80 clocks
     -

pd must be high while the supply comes up, because the gated flip-flops are
reset only through the synchroniser after pd falls. The synchroniser releases
the logic at the second falling clock edge after pd falls, and the logic then
counts the wake time.
A start that comes within it is held, and its conversion begins when the count
ends, about 20.3 us after pd falls, so that no conversion runs while the
mirror recovers from the wake surge. The first conversion is then within
1 LSB of a settled one at every corner.

When pd falls the reference pin has been pulled to vss by the reference sink,
so the follower swings the mirror's gate line about 150 mV low while the pin
recharges, and every mirror carries tens of times its current for a few
microseconds. The cascode gate line is driven by a follower from the gate
line, so the mirror drains move with it, and its sink is degenerated, so the
overshoot of the 5 nA line cannot pull it down. A shorter wake of 72 clocks
reads +0.76 LSB at ff_hot and 64 clocks +1.10 LSB.

.. figure:: wake.png

   Wake at ff_hot with the first start two clocks after pd falls, extracted
   ramp core (scripts/plots.py, startup bench). The bottom panel gives the
   first ramp's current against the settled conversion's, from the slopes of
   the two ramps over each microsecond.

Conversion
----------

The sample phase starts at the start edge, or at the end of the wake time for a
held start, and lasts 10 to 11 clocks, the start synchroniser included. One clock resets the ramp, which is then released 14
clocks before code 0. The comparator's edge passes a two-flop synchroniser
before it stops the counter, and done rises one clock later. Without an edge the counter
stops at 127, so the longest conversion takes 156 clocks, 39 us at 4 MHz. The
code is floor(VRECT / 17.5 mV) - 14 by design and reads 0 below the range and
127 at overflow.

In count mode the comparator is also sampled on the falling clock edge and
code[6:0] holds the count in half LSBs, modulo 128. Production uses it to read
the converter's transfer to a quarter of an LSB.

.. figure:: ramp_conversion.png

   One conversion at VRECT 1.6 V, tt, with the extracted ramp core and the
   logic co-simulated in Icarus (scripts/plots.py). The comparator switches
   about one clock after the ramp crosses the held level.

Production trim
---------------

Every part is trimmed once, at 1.2 V and 27 C, with trim[4:0] at 16 and
count_mode high. Two conversions are taken at VRECT of 0.4 V and 2.05 V, which
stay on scale over the whole trim range with a three-sigma comparator offset.
Each count is in half LSBs modulo 128, and the two known levels take it back
from the modulo. The readings give the gain g against the ideal 1/17.5 mV and
the intercept, each reading taken as (count + 0.5)/2 LSB to remove the mean of
the floor. Then

- trim = round(100 g - 84), limited to 0 and 31, and
- the offset code is the intercept less the designed -14 LSB, scaled by
  100/(84 + trim), with -14 LSB added back, rounded to an eighth of an LSB.

The host stores both, drives trim[4:0] with the trim code and subtracts the
offset code from every result. The rule is model/calibration.py, which the
trim bench and the model use too. Its command line takes the two readings and
prints both codes, or exits non-zero with a message when a reading is missing
or unreadable or the levels are given in the wrong order:

.. code-block:: console

   $ python3 -m model.calibration --low 0.4 16 --high 2.05 67
   trim = 11
   offset_code_lsb = -13.375
   gain = 0.94924

Over synthetic parts with gains from 0.86 to 1.14 in steps of 0.002 and
offsets from -3 to +3 LSB in eighths, which sweep the quantisation phase of
both readings, the rule leaves at most 0.96% of full-scale error and 0.44 LSB
of offset (production_fs_error_worst_pct and production_offset_worst_lsb of
the model bench). The trim step of 1% gives half of that error, the half-LSB
readings over 94 LSB the rest.

Results
-------

The corners are those of the specification: tt (1.2 V, 27 C), ss_cold (ss,
wcs passives, 1.08 V, 0 C) and ff_hot (ff, bcs passives, 1.32 V, 70 C).
The figures come from the sign-off run of 2026-12-21 started at 20:15 UTC,
which `.ci/run` made on a clean clone of commit ba544dd (`signoff run
signoff/ramp_adc.toml` and `signoff run signoff/ramp_core.toml`), except the
logic's charge, which comes from `make logic-supply` (Supply current). "Extracted"
means the drawn ramp core's
extracted netlist with the divider and sampler as schematics and the control
logic as its synthesised gate netlist in Icarus. "Model" figures come from the
error model with its curves simulated at the corner on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 34 12 24 12 18

   * - Figure
     - Limit
     - tt, ss_cold, ff_hot
     - Source
     - Note
   * - Full-scale error after trim
     - ±2%
     - +0.07, +0.02, -0.09%
     - extracted
     - trim 16, 25 and 7, chosen at 1.2 V and 27 C
   * - Offset after calibration
     - ±1 LSB
     - -0.08, +0.36, +0.01 LSB
     - extracted
     - offset code in eighths of an LSB
   * - INL over VRECT 1.0 to 2.2 V, after trim
     - 0.75 LSB
     - 0.008, 0.017, 0.007 LSB
     - model
     -
   * - Smallest DNL, after trim
     - -0.5 LSB
     - -0.0008, -0.0013, -0.0018 LSB
     - model
     - no missing code
   * - Model code against transistor code at 1.1 and 2.1 V
     - 1.5 LSB
     - 0, 0, 0 LSB
     - model, extracted
     - at the model's trim
   * - Conversion time at 2.2 V, from a start after the wake time to done
     - 40 us
     - 35.7, 38.5, 32.7 us
     - extracted
     -
   * - Code error before trim and calibration, 1.0, 1.6, 2.2 V
     - ±3 LSB
     - +1, +1, +2 LSB (tt)
     - extracted
     - against floor(VRECT/17.5 mV) - 14
   * - Code error before trim, 1.0 to 2.2 V
     - ±16%
     - +1.3 to +2.3, +11.7 to +14.0, -11.6 to -9.0%
     - extracted
     - within the trim's reach
   * - Supply current while converting, at tt
     - 6 uA
     - 3.36 uA, estimate (open)
     - extracted, routed logic in transistor windows
     - at 1.0 V: analog blocks and VRECT 1.63 uA, logic 1.73 uA
   * - Power-down current, clock running, ff_hot
     - 200 nA
     - 44.5 nA
     - schematic, routed logic
     - always-on cells 33.7 nA, gated logic 0.016 nA, analog 10.7 nA
   * - First conversion after pd falls, started two clocks after it, 1.6 V
     - ±1 LSB
     - +0.09, +0.12, +0.53 LSB
     - extracted
     - begun when the wake time of 80 clocks ends
   * - Input-referred noise, estimate
     - 0.25 LSB rms
     - 0.048, 0.039, 0.053 LSB rms
     - schematic
     - .noise on the comparator and kT/C
   * - Full-scale error before trim (stretch)
     - ±5%
     - +0.07, +9.1, -9.0%
     - extracted
     - missed at ss_cold and ff_hot
   * - Offset before calibration, against -14 LSB
     - ±4 LSB (stretch)
     - +1.29, +1.54, +0.98 LSB
     - extracted
     -
   * - Comparator offset sigma, 30 samples (stretch)
     - 3 mV
     - 1.27, 1.27, 1.25 mV
     - schematic
     - before calibration
   * - Trim span, code 0 to 31
     - 30%
     - 31.0, 31.0, 31.0%
     - schematic
     -
   * - Largest and smallest trim step, 20 samples
     - 1.5%, 0.5%
     - 1.31%, 0.72% (tt)
     - schematic
     -
   * - Reference follower phase margin
     - 45 deg
     - 85.2, 84.0, 86.4 deg
     - schematic
     - with 1 pF at iref
   * - Held sample against 2/15 of VRECT
     - ±1 LSB
     - -0.62 to -0.53, -0.51 to -0.47, -0.80 to -0.72 LSB
     - schematic
     - before calibration
   * - Trimmed code at 2.2 V below 127
     - 4 LSB
     - 13.9, 13.8, 14.4 LSB
     - extracted
     - project row
   * - Comparator delay at 53 mV less that at 0.30 V
     - ±0.15 clock
     - -0.04, +0.008, -0.06 clock
     - extracted
     - project row
   * - Ramp and comparator INL, drawn core
     - 0.75 LSB
     - 0.013, 0.048, 0.014 LSB
     - extracted
     - signoff/ramp_core.toml
   * - Logic bench mismatches and unknown outputs
     - 0
     - 0 and 0
     - Icarus
     - RTL and routed netlist
   * - Routed logic: setup and hold slack, router and design rule violations
     - 0 ns, 0 ns, 0, 0
     - +21.74 ns, +0.095 ns, 0, 0
     - routed
     - slow and fast Liberty, 5% derate
   * - Ramp core area
     -
     - 52,334 um2
     - layout
     - 253.0 um by 206.9 um

Error budget
------------

The trim and the offset code take out what each part brings from the
factory, so after trim only three things are left: the quantisation of the
production rule, the drift from 1.2 V and 27 C to the supply and temperature
of use, and noise. The tables give each item with its figure and where it
comes from.

.. list-table:: Full-scale error, limit ±2% after trim
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Figure
     - Handled by
   * - Ramp capacitor and mirror over the process corners
     - +0.07, +9.1, -9.0% (untrimmed bench)
     - trim, ±16% in 1% steps
   * - Divider and sampler gain
     - held error moves 0.08 LSB from 1.0 to 2.2 V at tt (0.12%)
     - trim
   * - Comparator delay against the held level
     - -0.06 to +0.008 clock from 53 mV to 0.30 V (under 0.1%)
     - trim
   * - Trim step and half-LSB production readings
     - up to 0.96% (model, synthetic parts)
     - left
   * - Drift to the corner's supply and temperature, with this part's
       quantisation
     - +0.07, +0.02, -0.09% (trim bench)
     - left
   * - Ramp and comparator nonlinearity
     - INL 0.013 to 0.048 LSB (core_linearity)
     - left, under 0.06%

.. list-table:: Offset, limit ±1 LSB after calibration
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Figure
     - Handled by
   * - Designed offset
     - -14 LSB
     - offset code
   * - Comparator delay, ramp release and held error at trim 16
     - +0.98 to +1.54 LSB against -14 LSB (untrimmed bench)
     - offset code
   * - Comparator mismatch
     - 1.27 mV sigma, 0.54 LSB at the hold
     - offset code, per part
   * - Offset code step and production readings
     - up to 0.44 LSB (model, synthetic parts)
     - left
   * - Drift to the corner's supply and temperature, with this part's
       quantisation
     - -0.08, +0.36, +0.01 LSB (trim bench)
     - left
   * - Noise
     - 0.053 LSB rms at worst (noise bench, estimate)
     - left

Supply current
--------------

The analog blocks and VRECT draw 1.615 to 1.627 uA at tt in the convert bench
over 1.0 to 2.2 V. The whole-converter benches run the control logic
in Icarus, because ngspice cannot carry the kit's logic cells through a whole
conversion: on a clock edge the Newton iteration diverges in PSP103, which has
no voltage limiting (design failures, Timestep failure in the logic). The
logic's share is therefore composed from transistor windows.

An Icarus run of the routed netlist with its always-on cells goes from
power-down through the wake time to conversions at 1.0, 1.6 and 2.2 V, with
the comparator edge at the designed crossing, and writes the state of every
flip-flop 60 ns before each rising clock edge. Every clock of that sequence
gets a phase from the pins and the count: wake, idle, start, sample, release,
ramp below zero, carry to zero, ramp, carry to 64, crossing, stop and done.
Seven windows of eight clocks then run the routed adc_ctrl and
circuit/logic_power.spice on transistors at tt, each started from the traced
state by .ic on the flip-flops' latches, under gear integration with
reltol=1e-5 and steps of at most 1 ns. A window that stops with "timestep too
small" keeps its finished clocks and starts again from the traced state before
the clock that stopped it, and the flip-flops must match the trace after every
clock. A conversion's charge is the sum over its clocks of the mean charge of
the measured clocks of the same phase, and it lasts its clocks from the one
that holds the start edge to the one that raises done. The windows take 55 to
63 CPU minutes, so they run outside CI (`make logic-supply`,
bench/logic_supply.py and bench/logic_supply.toml).

.. list-table:: Logic charge a clock by phase, tt, transistor windows of the routed netlist
   :header-rows: 1
   :widths: 40 25 35

   * - Phase
     - Charge a clock
     - Clocks measured
   * - wake count, low counter bits only, and with the upper bits
     - 359 fC, 601 fC
     - 10, 4
   * - idle, pd low
     - 57.5 fC (230 nA)
     - 2
   * - start edge
     - 208 fC
     - 1
   * - sample
     - 510 fC
     - 11
   * - ramp release
     - 961 fC
     - 1
   * - ramp below zero, low counter bits only, and with the upper bits
     - 391 fC, 473 fC
     - 6, 1
   * - carry to zero, carry to 64
     - 833 fC, 766 fC
     - 1 each
   * - ramp, low counter bits only, and with the upper bits
     - 363 fC, 502 fC
     - 12, 2
   * - crossing, stop, done
     - 509 fC, 573 fC, 473 fC
     - 2, 1, 1

.. list-table:: Logic charge and current over a conversion, tt
   :header-rows: 1
   :widths: 25 25 25 25

   * - VRECT
     - Clocks
     - Charge a clock
     - Current
   * - 1.0 V
     - 74
     - 0.433 pC
     - 1.73 uA
   * - 1.6 V
     - 108
     - 0.424 pC
     - 1.69 uA
   * - 2.2 V
     - 142
     - 0.418 pC
     - 1.67 uA

These figures come from `make logic-supply` on the sources of commit
ba544dd, run on 2026-12-21 from 20:03 UTC (55.4 CPU minutes, 10.1 minutes of
wall time with the seven windows side by side). A counting clock that also
clocks the counter's upper six bits counts as a phase of its own, because it
costs about 140 fC more and a conversion has one in four. Before the clock
gating the logic drew 0.93 pC a clock (3.71 uA) over eight clocks of the wake
count with a start held (the former bench/logic_supply.spice in the sign-off
run of 0fdea05), where the gated logic draws 0.419 pC a clock over the whole
wake count. The estimate of the supply current at tt is 1.63 + 1.73 =
3.36 uA at 1.0 V, 1.62 + 1.69 = 3.31 uA at 1.6 V and 1.61 + 1.67 = 3.28 uA at
2.2 V, against the limit of 6 uA. It stays open in signoff/pending because no
transistor run carries a whole conversion.

In idle, with pd low and no conversion, the logic draws 230 nA, not leakage
alone: the always-on NAND2 passes every clock edge to its inverter and to the
main clock gate's clock input. Most of that charge is the NAND2's crossover
current during the 5 ns input edge of the benches' clock. The NAND2 gates by
pd alone: a plain gate there that also followed the asynchronous start would
cut clock pulses short when its enable changed with the clock high, and the
latched gate that avoids this is the main clock gate inside adc_ctrl.

A ramp clock that changes count0 alone costs 296 fC. In one window of the
carry to zero on the same routed logic, run once by hand with a 0 V source in
the supply lead of every cell (outside the project's benches), 151 fC of it
was clocking: the always-on NAND2 and inverter 37 fC, the main gate 50 fC, the
shut start gate 12 fC, the low-bit OR gate 20 fC and the comparator pair
32 fC. The OR gates of the shut groups drew 0.2 fC each. The counter's two low
bits with the buffer on count0 drew 99 fC, and the next-state and enable logic
the rest.

Layout
------

The ramp core (mirror array, bias, comparator, ramp capacitor and its reset
switch) is drawn by layout/ramp_core.tcl from the kit's device generators and
takes 52,334 um2 (253.0 um by 206.9 um). The mirror units form one
common-centroid array of 13 by 21 with a ring of dummies, with every trim leg
symmetric about the centre, and the comparator's input pair is a
cross-coupled quad with dummies. The core is clean in the kit's DRC, matches
its schematic in LVS, and its extracted netlist is what the benches simulate.
The control logic is placed and routed by the stock OpenROAD flow (flow/,
scripts/flow.sh) on a die of 100.2 um by 100.2 um.

.. figure:: ramp_core_layout.png

   The drawn ramp core (layout/ramp_core_png.py).

Linearity
---------

.. figure:: transfer.png

   Transfer after the production trim that the model picks at tt, before the
   offset code is subtracted (scripts/plots.py, model bench at tt).

.. figure:: linearity.png

   DNL and INL over VRECT 1.0 to 2.2 V at tt (scripts/plots.py, model bench
   at tt).

Open items
----------

Rows of the specification that are not met or not built stand in
signoff/pending with their figures:

- supply_current has no figure from a whole transistor conversion (see Supply
  current above).
- sense_conversion_typical and sense_conversion_corners belong to the sense
  channel, which is not built yet.
