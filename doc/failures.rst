Design failures
===============

Each entry records a failure met while building ramp_adc, its cause and its fix.
Figures are from schematic runs at the corner named, unless an entry names the
extracted core.

Control logic
-------------

Start missed on transistors
   The synthesised netlist never left idle in ngspice, although the same netlist
   passed in Icarus. Cause: one sg13g2_inv_1 drove the clock of all 23
   flip-flops, and the slow edge let the start synchroniser's second and third
   stages capture in the same edge (a hold race). Fix: the clock gate NAND2 and
   an sg13g2_inv_8 clock driver are placed by hand in the RTL until the flow
   builds a clock tree.

Starts held in the converter benches
   With the wake count in the logic, the whole-converter benches, which opened
   the clock 0.8 us before their start, would have held that start for the
   whole wake and measured a conversion 20 us longer. Fix: their clock opens
   at 18.7 us, so the wake count has ended before the start at 40 us. The
   startup bench keeps its start inside the wake time on purpose.

Logic supply bench stopped after the wake count
   With the wake count in adc_ctrl, bench/logic_supply.spice stopped with
   "timestep too small" at 3.0 us at tt, 30 ns before the end of its window,
   and at 0.5 and 0.75 us with a largest step of 3 and 1.5 ns. Cause: the
   Newton divergence of the kit cells (Timestep failure in the logic), which
   moves with the netlist and the step history. Fix: a largest step of 1 ns,
   with which the window runs to its end.

Half-LSB bit late at done
   In count mode the half-clock bit was written on the same edge that raised
   done, so a host latching the code on done could read the old bit. Fix: done
   rises one clock after the counter stops.

Timestep failure in the logic
   ngspice stopped with "timestep too small" within a few clocks of every
   whole-converter run, always 1 to 3 ns into a clock edge, and the logic
   alone did the same. The failure time moved with any small change of the
   circuit (a 5 fF load on an output was enough) but no setting removed it:
   gear or trapezoidal integration, reltol from 1e-2 to 1e-4, gmin, rshunt
   from 1e10 to 1e12, itl4, pivrel and pivtol, KLU, smooth clock edges,
   decoupled or ideal supplies, and the kit cards with gate current, GIDL or
   series resistance switched off in a copy. KLU or pivrel=1e-2 carried the
   logic alone for 4 us and the whole converter still failed. A clock tree of
   sg13g2_dfrbpq_1 failed sooner than one of sg13g2_dfrbp_1, whose internal
   nodes do not float above vdd, so synthesis keeps to dfrbp_1. Cause not
   found; the Newton iteration fails even at steps of 1e-19 s, which points at
   a discontinuity in the compiled PSP model rather than at the time step.
   Workaround: the whole-converter benches run the synthesised gate netlist of
   adc_ctrl in Icarus through d_cosim (bench/ramp_adc_cosim.spice), with kit
   buffers on its outputs. The power-down bench, where the logic is static,
   still runs it as transistors. The logic's switching current therefore has
   no transistor figure yet, which keeps the supply current row open.

Supply current with the logic on transistors
   Three settings were tried to carry the tt conversion at 1.6 V with the
   control logic on transistors (the synthesised netlist with
   circuit/logic_power.spice), each in its own run.

   1. The whole converter with gear integration, reltol=1e-4 and a largest
      step of 1 ns stopped with "timestep too small" at 40.03 us, at the
      start edge, with trouble at vdd, after 13 CPU minutes.
   2. The logic alone, driven by the co-simulated conversion (the fixture's
      clock, start and pd, the comparator edge 26.15 us after the start
      edge), with gear, reltol=1e-4 and a 2 ns largest step, stopped at
      39.63 us, two clocks after the clock started, with trouble at
      vdd_logic.
   3. The same with reltol=1e-5, on a shorter timeline (start 1 us after pd
      falls), ran 8 us of it clean, but the whole conversion did not end
      within signoff's 30 minutes for one run, and a run apart had reached
      1.75 us of 29 us after 5 minutes.

   None carried the whole conversion, so the supply current is an estimate.
   With the routed netlist the third setting stops at 3.25 us, so
   bench/logic_supply.spice measures the charge over the first 8 clocks from
   the start edge, which already count, and the average current over them
   stands for the whole conversion at the same clock. See the next entry for
   its figure.

Clock root copied by the flow
   The routed logic drew 1.92 pC a clock (7.69 uA) in bench/logic_supply.spice,
   against 0.75 pC for the synthesised netlist over the same 8 clocks, and
   the estimate of the supply current rose to 9.3 uA. Cause: the flow's clock
   tree synthesis puts a copy of a clock inverter next to every sink, so the
   hand-placed sg13g2_inv_8 clock driver became 24 of them (21 copies and
   three balancing loads). Fix: the clock root is an sg13g2_inv_1. The routed
   logic now draws 0.95 pC a clock (3.81 uA), and with the analog blocks'
   1.63 uA the estimate is 5.44 uA. Setup and hold slack stay at 21.76 ns and
   0.107 ns.

Longest conversion one clock over
   With the ramp released fourteen clocks before code 0, the logic testbench
   counted 156.84 clocks from the start edge to done for a conversion with no
   comparator edge, against 156 allowed. Cause: the counter stopped one edge
   after it reached 127, so a ramp without an edge ran 144 clocks. Fix: the
   counter stops on the edge that takes it to 127, and the longest conversion
   is 155.84 clocks.

Power-down leakage of the logic
   The first landing drew 623 nA in power-down at ff_hot, of which 612 nA was
   the leakage of the 136 thin-oxide logic cells. Fix: the gated logic sits on
   a rail switched off by a thick-oxide header (circuit/logic_power.spice), its
   outputs are clamped to vss in power-down, and only six kit cells stay on
   vdd_logic. The powerdown bench reads 42.6 nA at ff_hot, of which the
   always-on cells draw 31.6 nA and the off header 0.016 nA.

Time reversal in the co-simulation
   With the drawn ramp core, the conversion at 2.2 V and tt stopped with
   "time reversal in Icarus Shim VPI" at the comparator's edge: ngspice
   rejected a time step after the logic in Icarus had already advanced past
   it. A 10 ns delay in the input bridges, a largest step of 100 ns, and
   trtol=20 each still gave the error, and bridge thresholds at 40% and 60%
   of the supply left the logic inputs unknown. Fix: the whole-converter
   decks integrate with the trapezoidal rule, which gave the same code and
   no reversal.

   With a device added to the bias block the startup bench stopped with the
   same message at the comparator's edge, under trapezoidal integration too,
   so the rule was only a cure for that one netlist. Cause: ngspice can
   settle on a time up to a fraction of a nanosecond before a step that the
   logic has already run to, and the shim reports every difference above one
   tick of the logic, which was 10 ps with the kit cells' timescale. Fix: the
   co-simulation build sets every timescale to 1 ns / 1 ns, so the logic runs
   at 1 ns steps (0.004 LSB) and a smaller difference counts as alignment. The
   run that had stopped then ended with the same code to 0.005 LSB.

Comparator output at mid-rail in idle
   With the ramp in reset and the hold cleared, both comparator inputs sit at
   vss. The balanced preamplifier left cmp near mid-rail at the synchroniser's
   D input, which also stalled the transient. Fix: the comparator gets a blank
   input, driven by ramp_reset. It now holds the first stage's output low, so
   cmp starts low when the ramp is released.

Clock tree under the clock gates
   With the clock gates in adc_ctrl, the flow's clock tree synthesis built a
   root buffer and two leaf buffers under every gate, and balanced the main
   gate's own four flip-flops against the gated groups with a chain of seven
   more, 19 sg13g2_buf_2 in all, ten of them on every clock that the main gate
   passes. Cause: the stock flow builds a buffered tree on every clock net and
   balances the latency of the gated subtrees. Fix: flow/cts.tcl leaves the six
   clock nets to the router, so each gate drives its registers directly. Every
   gate drives eight clock pins or fewer, and hold is met with delay cells on
   the data paths (+0.100 ns at the fast corner).

Fanout over the kit's limit left unseen
   With the start synchroniser in the sequence group, sequence_gate drove ten
   clock pins against the kit's fanout limit of eight. OpenSTA listed it among
   the design rule violators of the timing report, but the flow bench read only
   the slack and the router's violation count, so it passed. Fix: the start
   synchroniser has a gate of its own, which also keeps the sequence gate's
   enable free of the asynchronous start, and the flow bench counts the slew,
   capacitance and fanout violators of both corners (row flow_design_rules).

Clock gates' latches known through power-down
   The logic benches made every flip-flop unknown in power-down but not the
   clock gates' latches, which lose their state with the gated rail as well.
   Fix: the power-down of the benches also toggles the notifier of every
   sg13g2_lgcp_1, on the RTL and on the gate netlist.

Logic charge near half of the ungated logic
   The clock gating was meant to bring the logic's charge over a conversion to
   0.3 pC a clock, and at least to half of the 0.93 to 0.95 pC that the
   ungated logic drew. Three routed designs measured, at 1.0, 1.6 and 2.2 V, by
   the phase means of their windows without the split of the upper-bit clocks:
   the first gating (commit cc965ed) 0.476, 0.469 and 0.462 pC; with the code
   held at 0 while the counter runs, 0.503, 0.495 and 0.487 pC, because that
   routing put delay cells on count0 and count1 (next entry); with the low
   counter bits behind a gate of their own, 0.492, 0.483 and 0.475 pC, and
   0.507, 0.498 and 0.493 pC once the clocks that also clock the upper counter
   bits, one in four of the ramp's, are weighed as a phase of their own.
   Cause: every gate was an sg13g2_lgcp_1, and a latched gate draws about
   12 fC on every clock that it stops, because its latch and clock inverter
   switch with the clock. Of a ramp clock's 360 to 440 fC, the main gate drew
   67 fC, the four gates below it that stayed shut 48 fC, the low-bit gate
   32 fC, the comparator pair 32 fC and the always-on NAND2 and inverter 37 fC.
   These figures come from one window of the release and one of the carry to
   zero on commit 08a5e6a's routed logic, run once by hand with a 0 V source
   in the supply lead of every cell, outside the project's benches. Fix: the
   sequence, counter and falling comparator groups are gated by an
   sg13g2_or2_1 that holds their clock high while they keep their state. Their
   enables come from rising-edge registers alone and settle early in the high
   half of the main clock, where the OR gate passes no edge, so no latch is
   needed. The main and start gates stay latched, because their enables follow
   the asynchronous start_seen. The windows then read 0.433, 0.424 and
   0.418 pC (doc/datasheet.rst, Supply current). The 0.3 pC aim is not
   reached: the always-on path, the main gate, the comparator pair and the two
   low counter bits with their next-state logic switch on every counting clock.

RTL benches looping with OR clock gates
   The first run of the logic tests with OR-gated groups hung in the reset
   test on the RTL, in a loop at one simulation time. Cause: the harness sets
   reset_n unknown in power-down, and the RTL's flip-flops then take their next
   state, because an unknown reset selects the else branch. With the main clock
   low, each new count changed an OR gate's enable, which raised the group's
   clock and clocked the counter again, with no delay in the loop. In silicon
   the gated rail is off there and nothing switches. Fix: the benches hold
   every RTL register unknown from pd rising until pd falls, and release them
   with reset_n, so the RTL does not evaluate while its rail is off. The gate
   netlists' flip-flops go unknown as before.

Delay cells on the counter's clock-rate bits
   With count[1:0] on the main clock and count[7:2] behind the upper gate, a
   routing of the logic put hold delay cells on count0, which toggles on every
   counting clock, and two on count1, and its windows read 0.503 pC a clock at
   1.0 V against 0.476 pC for an earlier routing. Cause: the upper gate delays
   its clock, so the next-state paths from the low bits into the upper bits
   needed hold padding. Fix: the two low bits have a gate of their own, so both
   groups are clocked through the same delay and no delay cell sits on them.
   The windows then read 0.492 pC. The routed netlist alone moves these
   figures by a few percent from one routing to the next, as much as either
   change.

Trace comparator falling on a clock edge
   A window of the stop and done clocks ended with cmp_rise_meta at 0 where the
   trace held 1. Cause: the trace's comparator fell at the very clock edge that
   reset the ramp, so Icarus sampled the old level and the transistors, whose
   edge is centred on the traced time, the new one. Fix: the trace's comparator
   falls 20 ns after the ramp reset, as the real one does after the reset
   switch has acted, and no input of the trace moves on a clock edge.

Settling before every conversion deck
   Every whole-converter deck began in power-down, let the analog blocks settle
   for 18.5 us with the clock stopped, ran the 80-clock wake and started at
   40 us, which cost about 25 of a tt conversion's 56 CPU seconds, and CI
   exceeded its 60 CPU minutes. Fix: the decks other than startup and powerdown
   start at the converter's settled operating point with pd low (the fixture's
   pd_start=0), the co-simulation wrapper holds the always-on cells' pd high for
   the first 2 ns so that Icarus resets the logic, and the start comes at
   21.03 us, after the wake. A tt conversion then takes 26 CPU seconds, and the
   fractional codes move by 0.01 LSB at most (convert at 1.6 V and 2.2 V, trim
   and untrimmed at the three corners). The startup bench keeps its pd edge.

Logic supply windows stopping
   The transistor windows of bench/logic_supply.py stopped with "timestep too
   small" in three of the first five windows, after 4 to 7 of their 8 clocks,
   under gear integration with reltol=1e-5 and a largest step of 1 ns. The wake
   window stopped at 1.309 us in two runs, so the stop is not roundoff alone.
   Looser settings stopped sooner: reltol 1e-4 (gear or trapezoidal, with or
   without KLU, itl4 of 4 and 6, rshunt=1e12) and reltol 3e-5 at the first
   falling clock edge, and trtol=30 or chgtol=1e-13 at reltol 1e-5 within two
   clocks. Running the stopped window again with half the step would double its
   cost. Fix: a window keeps the clocks it finished and starts again from the
   traced state before the clock that stopped it, whose step history differs,
   and only a start that finishes no clock halves the step. The flip-flops are
   compared with the trace after every clock.

Logic supply windows too slow for CI
   A clock of the routed logic on transistors costs about 45 CPU seconds under
   the settings that carry it (100 to 230 time points on each clock edge), so
   the seven windows of eight clocks took 45 to 63 CPU minutes with their
   restarts, where CI's whole budget is 60. Fix: the windows are a record run by `make logic-supply`
   outside CI (bench/logic_supply.toml), and its figures stand in the datasheet
   with the run that made them. The sign-off no longer runs the logic on
   transistors except in the power-down bench.

Comparator
----------

Slow first cut
   The first cut took 360 ns to switch. Cause: the second-stage NMOS was not
   sized against the mirror load and tripped 50 mV above the mirror level,
   while the preamplifier gain is only about 30. Fix: the second-stage NMOS
   (2 um by 2 um) is sized to trip at the mirror level.

Delay that follows the held level
   The core_linearity bench read a delay 0.29 to 0.40 clock shorter at a held
   53 mV than at 0.30 V, against 0.15 allowed. Cause: at ramp release the minus
   input device is turned on by an amount that depends on the held level, so
   it kicks a level-dependent charge into the floating hold (0.71 mV at 53 mV
   and 1.41 mV at 0.30 V at tt), and the hold gets it back only at the
   crossing. The static offset moves by only 20 uV over the input range.
   Attempts: smaller input pairs (2u/0.5u gave -0.16 clock at ff_hot, and every
   size raised the offset), then a tail split in two halves joined by a 1 um
   switch (-0.05 clock at ff_hot but +0.17 at ss_cold, because the join switch
   conducts poorly at low common mode there). Fix: the split tail with a 4 um
   join switch, gated by blank. While blanked each input device carries half
   the tail as at the trip point, so the kick no longer follows the level. The
   spread is +0.002, +0.052 and -0.023 clock at tt, ss_cold and ff_hot, and the
   offset sigma fell from 2.04 mV to 1.27 mV.

Charge kicked into ramp and hold
   A 10 um by 2 um input pair with its bulk at the source moved the hold by
   about 4 mV and delayed the ramp by about 500 ns. Fix: a 4 um by 1 um pair
   with its bulk at vdd.

Delay from the power-down switch
   A fully-on PMOS switch in the second stage added 20 ns. Fix: a small NMOS
   switch on the second-stage NMOS drain.

Power-down leakage
   The comparator leaked 10 nA at ff_hot. Cause: the long thin-oxide NMOS
   leaks with its gate at vss. Fix: the series switch above, pull-downs at
   0.13 um and PMOS switches at 0.3 um or longer.

Noise bench read high
   The noise bench read 283 uV instead of 98 uV. Cause: the square root of
   onoise_total was taken, although ngspice already gives it in volts rms.
   Fix found with an RC kT/C check.

Ramp source and integrator
--------------------------

Gate tunnelling into the ramp
   Thin-oxide cascodes put about 0.4 nA of gate current on the ramp at ff_hot.
   Fix: every cascode is sg13_hv_pmos.

Leaky reset switch
   A thin-oxide discharge switch leaked 70 to 157 pA at 0.3 V and 70 C.
   Fix: an sg13_hv_nmos switch, about 5 pA.

Follower without gain
   A source follower biased from vbp, by a resistor or by a mirror, had a gain
   of 0.5 to 0.87 and slowed the loop. Fix: a flipped follower whose current is
   set by a 3.2 MOhm rhigh resistor.

Cascode bias collapse at start-up
   A single dense diode for vcp went into strong inversion in the start-up
   surge, pulled vcp to 0 V, and took charge from the pin when it recovered.
   Fix: a stacked replica. The ss_cold error 20 us after power-down fell from
   3.0% to 1.4%. The replica has since given way to a follower (First
   conversion late on the drawn core).

Power-down leakage of the bias
   The bias drew 43 nA at ff_hot. Cause: long-channel NMOS sinks leak about
   1 nA each at 70 C with their gates at vss. Fix: a series switch on the vbc
   sink and narrow devices in the power-down logic, now 10.7 nA.

Operating point in power-down
   The power-down operating point did not converge at tt. Cause: bias nodes
   floated between off switches. Fix: park transistors on those nodes.

Charge sharing at power-up
   A switch in the reference path precharged the pin when pd fell. Fix: the
   switch is removed. Parking vbp at vdd already opens the path.

Sampler and divider
-------------------

Slow delay chain
   With 2 um long inverters the doubler's delay chain took 20 to 100 ns, so
   the switch stayed half on after sample fell and the hold followed the tap by
   0.4 mV. Fix: minimum-length inverters. The switch now opens in 2.4 to
   4.6 ns.

Boost capacitor too small
   With 150 fF the switch gate reached only 1.94 V at ss_cold (0.85 V of
   overdrive). Fix: 386 fF, which gives 2.07 V and 0.97 V of overdrive.

Charge drift of a 1 um switch
   A 1 um sampling switch moved the held offset by about 0.2 LSB over supply
   and temperature. Cause: the released channel charge lands on the hold
   capacitor, because the tap node is only tens of fF. Fix: a 0.5 um switch,
   whose on-resistance is still under 3% of the tap resistance.

Ramp core layout
----------------

Comparator slow on the first drawn core
   The first cut of layout/ramp_core.tcl routed the comparator's inner nets
   along long tracks. Extracted, its first-stage output and mirror nodes
   carried 116 fF and 137 fF, and its delay at tt rose from 152 ns to 707 ns.
   Fix: the comparator is drawn compact with spaced tracks, which brings
   those nodes to 23 to 34 fF and the delay to 237 to 247 ns, about one
   clock. The delay is a fixed offset that the production trim removes.

Ramp release kicking the reference
   On the same first cut, core_linearity read 0.66 LSB of INL and the ramp
   started about two clocks late. Cause: the ramp_reset track coupled 19 fF
   into the follower output, which raised vbp by about 30 mV at every ramp
   release. Fix: the follower and its load resistor are placed in their own
   block, on a channel that carries bias lines only. INL at tt is then
   0.009 LSB.

Ramp wiring with a cascode in every unit
   With each mirror unit carrying its own cascode, the ramp net ran over
   1.5 mm of wire and the ramp node reached 1.224 pF, 17% high and beyond the
   trim range at the wcs corner. Fix: the cascodes are grouped by leg in four
   rows at the foot of the array, inside its n-tap ring, and the ramp tracks
   run on Metal4.

Bent load resistor
   Magic extracted the follower's bent rhigh load as l = 2.13 mm and
   w = -2.31 um. Fix: the load is drawn as 30 straight segments joined in
   Metal1. Its value is 1.8% below the schematic's bent resistor, so the
   follower draws 1.8% more current.

Extracted core slow to simulate
   Magic's netlist of the drawn core holds every mirror unit and dummy as its
   own device (785 devices), and core_linearity, with eight cores in one deck,
   took about 18 CPU minutes at tt. Fix: scripts/merge_parallel.py writes each
   group of parallel devices once with m and drops shorted dummies (127
   devices left), and the configurations simulate that netlist. The bench
   then takes 7.6 CPU minutes, and its figures move by less than 0.001 LSB.

Linearity bench too slow at ss_cold
   Even merged, core_linearity took 15 CPU minutes on the extracted core at
   ss_cold, because its transient was held to 20 ns steps. Fix: the largest
   step is 100 ns, and the edges are still found by interpolation between
   the finer steps that the simulator takes around them. At tt the INL moved
   from 0.0096 to 0.0108 LSB and the delay spread from -0.041 to -0.043 clock,
   and the run took 4.1 CPU minutes instead of 7.6.

Ramp gain high on the drawn core
   With the extracted core the untrimmed gain at tt was +3.5% and the code at
   2.2 V read 6 LSB high, outside the 3 LSB of conversion_typical. Cause: the
   drawn wiring of the ramp node adds more capacitance than the 20 fF that the
   schematic estimated. Fix: the ramp capacitor's side goes from 25.79 um to
   25.31 um, in the schematic and the layout together. The gain at tt is then
   within 0.1%, and the codes at 1.0, 1.6 and 2.2 V read 1, 1 and 2 LSB high.

First conversion late on the drawn core
   With the extracted ramp core, the startup bench read the first conversion
   20 us after pd falls 1.42 LSB high at tt and 4.00 LSB high at ff_hot, where
   the schematic core had read -0.12 LSB. The row is still missed after three
   attempts, all at ff_hot with the extracted core.

   Attempt 1 halved the follower's load (16 segments instead of 30), which
   doubles the current that slews the gate line. The error fell to +0.81 LSB
   at tt and +3.91 LSB at ff_hot, so the gate line was not the cause. A run
   with the 292 fF of drawn wiring on the 5 nA line vbn removed from the
   extracted netlist read -0.59 LSB.

   Attempt 2 added a 4 um by 4 um PMOS gate from the bias block's pdn to vbn,
   to kick the line up when pd falls, in the schematic and by hand in the
   extracted netlist. It read +3.15 LSB (+3.45 LSB with 3 um by 3 um). A probe
   then showed vbn 9 mV above its settled level at the first ramp release,
   not below it, so vbn does not charge too slowly.

   Attempt 3 gave the cascode gate line vcp four times its current (sink m=8,
   40 nA) in the same way. It read +3.69 LSB (+4.14 LSB with m=4), so vcp's
   own drive is not the limit either.

   What the probes show: when pd falls the reference loop swings the gate
   line vbp down to 1.10 V at 2 us (1.25 V settled), so vbn overshoots to
   0.31 V (0.075 V settled) and its sink pulls vcp down to 0.39 V at 4 us. The
   mirror drains follow vcp down and then recharge from their own units'
   current alone. At the first release vcp is still 38 mV below its settled
   0.73 V and rising by about 2 mV/us, and the ramp is 6% slow from its first
   microsecond. The drain of trim leg 4 (16 units) sits 63 mV low and its
   cascode runs 41 mV below the main leg's gate-source voltage. The
   reference leg recharges at the same rate as the main leg, so the follower
   loop makes up their share, but the drawn trim legs carry more wiring per
   unit than the reference leg, and what charges them is missing from the
   ramp. The schematic, with the same load per unit in every leg, reads
   -0.14 LSB. That left the row open with +3.91 LSB at ff_hot.

   The next attempts used a deck of the extracted core alone at ff_hot (pd
   falling at 0.2 us, ramp released at 23.5 us against one at 70 us, the held
   level fixed at 0.213 V), which takes 9 CPU seconds and read +3.75 LSB on the
   same netlist. Each change was made by hand in the extracted netlist.

   Attempt 4 put a resistor of 1, 3 or 10 MOhm in the source of vcp's sink.
   It read +1.32, +0.89 and +0.79 LSB (+0.26 and +0.05 LSB at tt and ss_cold
   with 3 MOhm). vcp no longer dips, but it now rises from its power-down park
   at vss for the whole wake, because the degenerated sink leaves the replica
   stack only a few nA, and the drains climb with it.

   Attempt 5 parked vcp at vdd in power-down instead of vss. It read
   +8.48 LSB, and +2.09 LSB with a 10 MOhm degeneration. The reference leg's
   cascode is off until vcp has come down, so the pin waits and the surge
   lasts longer.

   Attempt 6 tied the cascode gates to the reference pin and removed the
   replica. Every drain was settled at the release, but the pin then carries
   the cascode line's 0.8 pF as well, the reference loop settles twice as
   slowly, and the first conversion read -2.11 LSB at ff_hot, with a wrong
   first code at ss_cold.

   A check with the wiring of the trim drains scaled to the reference leg's
   3.24 fF a unit read -1.36 LSB, so the main leg's 2.45 fF a unit against
   the reference leg's counts as well. Equal drawn capacitance would need
   about 1.3 pF more on the reference and main drains, inside the reference
   loop, so that direction was not taken.

   Fix: vcp is driven by a thick-oxide NMOS follower from vbp, so every drain
   moves with vbp at wake and the line has a low impedance, and the follower's
   sink is a 1.2 um wide device degenerated by a thick-oxide 0.15 um by 20 um
   device on pdn, so a vbn overshoot cannot pull vcp far down. The replica
   stack and its four drop units in the array are gone. The probe read +0.53,
   +0.08 and +0.09 LSB at ff_hot, tt and ss_cold, and the startup bench +0.49,
   +0.04 and -0.04 LSB in `signoff sim` runs. In the sign-off run of 0fdea05,
   after the decks gave the hold and the ramp their power-down level at the
   start, it reads +0.53, +0.08 and +0.12 LSB at ff_hot, tt and ss_cold. The
   mirrors keep 0.29 to 0.30 V across them at every corner.

Drawn follower too wide
   The first draw of that fix had eight 0.15 um sinks and a thin-oxide
   0.15 um by 60 um degeneration, which made the nmos row 135 um longer and
   the core 76,143 um2. Fix: one 1.2 um wide sink and the thick-oxide
   degeneration, which fit beside the array. The core is 52,334 um2.

Thick oxide too close to the nmos rail
   DRC found ThickGateOx 0.2 um from the nmos row's tap strip at the two new
   sg13_hv_nmos devices (rule TGO.b, 0.27 um). The nmos cell's oxide reaches
   further below its diffusion than the pmos cascodes' does. Fix: the drawing
   lifts an sg13_hv_nmos 0.45 um above its rail instead of 0.35 um.

Linearity bench on the schematic core at 0 C
   At the crossings, core_linearity on the schematic ramp core stopped with
   "timestep too small" at every pairing at 0 C, at ff_cold 2.49 us into the
   run, where the first level's comparator switches. The cascode bias from
   before the follower stops at the same instant, so the bias is not the
   cause. The bench has taken 100 ns steps since the crossings were first
   run, and the schematic core has had no wire loads since it was drawn. Fix:
   the crossings run core_linearity on the extracted core, as its rows do.

Linearity bench operating point at ss, 1.32 V and 0 C
   With the follower bias, the operating point of core_linearity's eight
   cores on the extracted netlist did not converge at ss_bcs, 1.32 V and 0 C.
   ngspice fell back to a transient operating point, the first level's ramp
   started 17 clocks late, and the bench read 0.43 LSB of INL. The core from
   before the follower converged in the same deck. Fix: the bench puts a
   1e13 Ohm shunt on every node, which takes 30 fA from the ramp. That pairing
   then reads 0.030 LSB.

Wake time
   The startup bench at ff_hot read +1.10 LSB with a wake of 64 clocks,
   +0.76 LSB with 72 and +0.49 LSB with 80, where the ramp is released 19.3,
   21.3 and 23.3 us after pd falls.

Error model
-----------

Core runs too slow at ss_cold
   The first cut of the model bench ran the extracted ramp core at eight held
   levels in one deck, as core_linearity does, and it was stopped after 10.7
   CPU minutes at ss_cold without finishing. The same core alone at a held
   0.30 V ran in 3.3 CPU seconds (504 time points). The cause of the slowdown
   in the shared deck was not looked into. Fix: the model runs one deck for
   each level, ending a few clocks after the designed crossing, and the whole
   model bench takes 1.0 to 1.5 CPU minutes at each corner. core_linearity
   still shares one deck among its eight levels.

Planted fault that did not bend the transfer
   The fault that must move the model's INL was first sought among slips of
   one device. A second-stage NMOS of 0.2 um instead of 2 um, an input pair
   ten times longer or ten times wider, and a mirror load 0.5 um wide each
   changed the comparator delay by less than 0.25 clock between held levels
   of 0.13 and 0.29 V at ss_cold, which is mostly gain and far from the INL
   limit. A sampling switch driven from sample without the doubler gave a
   sampler error of -0.16 to -0.66 LSB over 1.0 to 2.2 V at ss_cold, 0.21 LSB
   from its straight line, and a model INL of 0.003 LSB at tt. A mirror load
   of 0.15 um by 4 um reached 0.71 LSB at ss_cold. The planted fault draws the
   mirror load 0.15 um by 5 um, which the model reads at 1.13 LSB at tt and
   2.90 LSB at ss_cold.
