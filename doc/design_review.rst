Design review
=============

The plan of ramp_adc was reviewed before any circuit was designed, by reviewers
who had only the specification and the plan. They worked concrete cases through
it by hand and reported only faults they could show with a failing case. A
second reading of the plan and the specification added four cases (C1 to C4).
The first landing was then run and read, the plan revised, and the revision
read again (L1 to L3, V1 to V4). G1 was found while the power-down rail was
designed. The revision that added the wake time, the logic's clock gating and
the sense channel was read against the design as built (W1 to W5). W4 and W5
concern the sense channel, which is not built yet, and stay open.
The table gives each finding, its failing case, its severity, the fix and the
bench, row or run that covers it. Figures are schematic figures at the corner
named, from the run given.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Sampling switch below threshold near full scale
     - With its gate at VDD, the thick-oxide switch has Vgs - Vth of -0.09 V at
       2.1 V and ss_cold, so the hold does not settle and offset and gain move
       by 1.2 LSB and 1% between 1.2 V, 27 C and ss_cold.
     - high
     - The switch gate is bootstrapped to about 2 VDD in the sample phase, and
       the switch is 0.5 um wide. The overdrive is 0.97 V or more at ss_cold.
     - Row sampler_held_error (bench sampler) at 1.0, 1.1, 2.1 and 2.2 V.
       The sign-off run of 2026-12-20 gave -0.62, -0.61, -0.54 and
       -0.53 LSB at tt and -0.51, -0.51, -0.48 and -0.47 LSB at ss_cold
       (schematic, before calibration). The change from 1.1 to 2.1 V is
       0.07 LSB at tt and 0.03 LSB at ss_cold, so the held gain barely moves.
   * - R2 Trim from integer codes misses 2%
     - Floor-coded readings err by up to 1 LSB, so the gain estimate errs by
       up to 1.25% and the trim code can be wrong. A part with gain 1.024 and
       offset 0.55 reads 24 and 217 counts (89 modulo 128).
     - high
     - Production count mode in half LSBs, readings at 0.4 V and 2.05 V at
       trim 16, the half-count mean removed, offset code in eighths of an LSB
       (see V3).
     - The trim bench (rows fs_error_trimmed, offset_calibrated) applies the
       rule of model/calibration.py to the integer count-mode codes. The
       pytest tests give that part trim 18 or 19 at eight quantisation
       phases, each within 1% of full scale, and fail on swapped levels and on
       a missing or garbled reading. Figures are under V3.
   * - R3 First conversion after power-down on an unsettled mirror
     - The gate line of the mirror (several pF) is charged by 10 nA alone, so
       20 us after pd falls the ramp current is 25% to 33% short.
     - high
     - A flipped source follower inside the reference loop drives the gate
       line. Its loop margin is above 80 degrees at every corner. Settling to
       0.3% takes 25 to 27 us, which moves a conversion started after 20 us by
       about 0.1 LSB.
     - Rows startup (at 1.6 V) and reference_loop. The sign-off run of
       2026-12-20 gave -0.10, -0.06 and -0.12 LSB for startup on the
       schematic. The extracted core then read +0.81, +0.03 and +3.91 LSB,
       because at wake the cascode gate line was pulled down and the drawn
       trim drains recharged from their own units (W2). The sign-off run of
       2026-12-21 started at 11:20 UTC (0fdea05, extracted core, first start
       two clocks after pd falls) gives +0.08, +0.12 and +0.53 LSB for startup
       and 85.2, 84.0 and 86.4 degrees of margin at tt, ss_cold and ff_hot.
   * - R4 Power-down current over 200 nA
     - A clock gate cell and flip-flops on the running clock, decap fill and
       subthreshold leakage at 70 C exceed the limit.
     - high
     - The raw clock meets pd in one NAND2 only, pd holds every flip-flop in
       reset, and the flow will fill with fill cells only.
     - Row powerdown_current at ff_hot. The first landing drew 623 nA, of
       which the logic leaked 612 nA, so the logic's rail is now switched off
       (L1).
   * - R5 No headroom at 2.2 V
     - 2.2 V crossed at 125.7 clocks leaves 2.3 LSB for delay, residual gain and
       comparator offset.
     - medium
     - First fixed with two pre-ramp clocks, which C4 and L2 showed too few.
       The ramp is now released fourteen clocks before code 0 (L2).
     - Rows conversion_corners and top_headroom at 2.2 V (figures under L2).
   * - R6 Logic current budget too low
     - 23 to 25 flip-flops and the clock tree need 3.3 to 3.7 uA.
     - medium
     - The code register is the counter, which stops at the first comparator
       edge. The logic has its own supply pin, so its share is printed.
     - Row supply_current (bench convert prints logic_ua). The analog blocks and VRECT draw 1.43 uA at tt
       (schematic). The logic's switching current is not simulated yet (see
       the design failures), so the row is open in signoff/pending.
   * - R7 CI time
     - About 40 whole conversions of 5 to 8 CPU minutes each exceed 30
       minutes on 8 cores.
     - medium
     - Mirror legs are single instances with m, transients stop at done, the
       untrimmed figure has its own bench.
     - CPU time of a tt conversion and wall time of the sign-off run, in the
       README. One tt conversion at 1.6 V takes 62 s of CPU with the
       logic co-simulated in Icarus, and the whole sign-off run took about
       4 minutes on 8 cores.
   * - C1 A long start switched to half-LSB codes
     - The port table allows a start of one clock or more. A start held
       through the sample phase selected count mode, so 1.1 V read 121
       instead of 60 and the host saw 2.15 V.
     - high
     - Count mode has its own input, count_mode, tied low in the tag and
       sampled when a conversion starts. The length of start no longer
       matters.
     - Logic testbench (make test): a 4 us start and a start held until done
       both give normal codes, on the RTL and on the synthesised netlist.
   * - C2 done still high after start
     - done fell only after the start synchroniser, so a host polling done one
       clock after start read the previous result.
     - high
     - A flip-flop clocked by start clears done at once. It is now held until
       its own sample phase ends (V2).
     - Logic testbench: done is low 1 ns after the start edge in every
       conversion.
   * - C3 Trimmed full scale shown on the schematic ramp core
     - The requirement asks for the ramp core extracted, and no configuration
       runs DRC, LVS or extraction.
     - medium
     - The drawn ramp core gets a configuration of kind analog, and the trim
       bench runs with its extracted netlist.
     - Not built yet, listed in signoff/pending (layout.ramp_core).
   * - C4 Two pre-ramp clocks leave too little room at 2.2 V
     - Headroom at 2.2 V is 3.3 LSB below code 127. A three-sigma comparator
       offset (6.1 mV, three times the 2.04 mV sigma of the comparator
       offset bench) plus delay and the budgeted gain error after trim
       exceed it, so the top of the range reads 127.
     - medium
     - Fixed by fourteen pre-ramp clocks (L2).
     - Project row top_headroom (figures under L2).
   * - L1 Logic leakage alone is three times the power-down limit
     - 136 thin-oxide cells with 23 flip-flops leaked 612 nA at ff_hot on
       transistors, while the analog blocks drew 11 nA.
     - high
     - The gated logic sits on a rail that an sg13_hv_pmos header switches
       off in power-down, with a 0.94 pF MIM decoupling capacitor. Each output
       is clamped to vss by an sg13_hv_nmos, and six kit cells stay on
       vdd_logic (circuit/logic_power.spice).
     - Row powerdown_current at ff_hot, 2.2 V, on transistors with the clock
       running: 42.4 nA, of which the always-on cells draw 31.6 nA,
       the gated logic 0.016 nA through the off header and the analog
       blocks 10.7 nA (sign-off run of 2026-12-21, schematic). The logic testbench powers the
       gated flip-flops up unknown and finds every output known two clocks
       after pd falls.
   * - L2 An untrimmed part clips at 2.2 V
     - The wcs MIM corner raised the untrimmed gain by 9.1% at ss_cold, so
       2.2 V read 127 and conversion_corners and conversion_time had no
       figure there.
     - high
     - The ramp is released fourteen clocks before code 0, so 2.2 V reads
       111 by design. The sample phase starts at the start edge and takes in
       the synchroniser, so the longest conversion is 156 clocks.
     - Rows conversion_corners and conversion_time: +11.7% and 38.5 us at ss_cold and
       2.2 V. Project row top_headroom, the trimmed code at 2.2 V at least
       4 LSB below 127: 14.0, 13.7 and 14.7 LSB at tt, ss_cold and ff_hot. The logic
       testbench counts 155.84 clocks for a conversion with no comparator
       edge (sign-off run of 2026-12-21, schematic).
   * - L3 Kit-cell logic does not run as transistors in ngspice
     - The synthesised adc_ctrl stops with "timestep too small" within
       microseconds under every setting tried, so the supply current has no
       transistor figure for the logic.
     - high
     - The whole-converter benches keep the co-simulated logic. The row stays
       open until a setting carries the transistor logic through a
       conversion, or the gated rail's current is measured over the clocks
       that run.
     - Row supply_current, open in signoff/pending with the analog figure.
   * - V1 Always-on cells cannot share the synthesised block
     - The flow has one supply net and the kit cells tie their n-wells to
       their own VDD pin, so a clock gate and reset flip-flops inside adc_ctrl
       are either gated with it or keep its leakage.
     - high
     - The clock gate NAND2, the pd inverter, the two reset flip-flops and two
       output inverters are kit cells placed by hand in
       circuit/logic_power.spice. adc_ctrl keeps the gated logic only, with
       the released reset as an input.
     - tests/test_logic_power.py holds the SPICE cells and their Icarus copy
       (rtl/logic_always_on.sv) alike, pin by pin. The powerdown bench runs
       them as transistors.
   * - V2 done raised for the old code after a new start
     - A start half a clock after the counter stopped was not yet seen by the
       sequencer, which raised done with the previous code.
     - medium
     - The start edge sets a flip-flop that opens the sample phase and holds
       done low until its own sample phase ends. The sequencer takes that
       captured start, not the edge, so a start at any phase is converted once.
     - Logic testbench: a start half a clock after the counter stops and at
       eight phases of the last clock each ends with the new conversion's
       code, and a start two clocks after pd falls converts.
   * - V3 Offset after calibration over 1 LSB by the budget
     - Readings good to 0.25 LSB at 0.4 and 2.05 V give 0.41 LSB of intercept
       error at trim 6. A line through 1.1 and 2.1 V extended to 0 V adds the
       bow of the transfer.
     - high
     - The rows after trim read their line through the production levels at
       the corner's supply and temperature, and the offset code is stored in
       eighths of an LSB.
     - Rows fs_error_trimmed and offset_calibrated: +0.03, +0.04 and -0.01 % and -0.20, +0.37 and -0.14 LSB
       at tt, ss_cold and ff_hot (sign-off run of 2026-12-21, extracted core, after trim).
   * - V4 Low production level below the comparator's delay band
     - The 0.4 V level holds 53 mV. A longer delay there would move the
       full-scale sum to 2.05% and the offset sum to 1.26 LSB.
     - medium
     - The comparator's tail is split in two halves, joined while the ramp
       runs, so the hold is not kicked by a charge that follows its level
       (design failures, Comparator).
     - Project row comparator_delay_spread, within 0.15 clock: -0.040, +0.006 and -0.059
       clock at tt, ss_cold and ff_hot (sign-off run of 2026-12-21, extracted core).
   * - G1 An output clamped high powers the gated rail
     - With the header off, a clamp pulling hold_clear or ramp_reset to vdd
       forward-biases the driving cell's PMOS drain into its unpowered n-well,
       which then charges the gated rail through the clamp.
     - high
     - Every clamp pulls to vss. The gated logic drives hold_release and
       ramp_run, active low, and two always-on inverters make hold_clear and
       ramp_reset.
     - Row powerdown_current, whose bench prints the gated rail's voltage in
       power-down (0.04 mV at ff_hot).
   * - W1 Output clamps to vdd would power the gated rail
     - The plan's logic_power row still clamped hold_clear and ramp_reset to
       vdd. At ff_hot that forward-biases the gated drivers' drains into their
       unpowered n-well and lifts the rail to about 0.7 V.
     - high
     - The design already clamps to vss only (G1), and the plan now says so.
     - Row powerdown_current at ff_hot: 40.9 nA in the sign-off run of
       2026-12-21 started at 11:20 UTC (0fdea05, schematic, routed logic).
       The logic reset test: 0 unknown outputs. Closed.
   * - W2 A start soon after wake converts during the surge
     - A start is accepted two clocks after pd falls. At ff_hot a start at
       0.5 us releases the ramp at about 3.5 us, while vbp is 150 mV low and
       vcp 0.34 V low, where the error is many times the +3.9 LSB seen at
       20 us.
     - high
     - The logic holds a start that comes within 80 clocks of its reset
       release and begins the conversion when the count ends. The cascode
       gate line is driven by a follower from vbp, so the mirror drains keep
       their level at wake (design failures, First conversion late on the
       drawn core).
     - Row startup, its first start two clocks after pd falls: +0.08, +0.12
       and +0.53 LSB at tt, ss_cold and ff_hot, and +0.11 and +0.10 LSB at the
       crossings ff at 1.08 V and 70 C and ss at 1.32 V and 0 C (sign-off run
       of 2026-12-21 started at 11:20 UTC on 0fdea05, and doc/crossings.rst,
       extracted core). The logic bench's starts inside, at and after the end
       of the wake time and its power-downs during the wake count: 0 failures
       and 0 unknown outputs on the RTL and the routed netlist. Closed.
   * - W3 A clock gate at the always-on NAND2 would never release reset
     - The reset synchroniser is clocked by that NAND2. With reset_n low the
       sequence's enable is low, so the reset flip-flops see no edge and every
       start is cleared.
     - high
     - The clock gate is an sg13g2_lgcp_1 inside adc_ctrl, enabled by the
       sequence and the captured start. The NAND2 gates by pd alone. The
       reset synchroniser is clocked by an always-on NAND3 of its own, which
       stops its clock once reset_n is high and never waits for the sequence.
     - The reset test checks after every power-up that the main gated clock
       gives no edge until the reset synchroniser, clocked by its own NAND3,
       releases reset_n, and runs from the next rising edge (17 power-ups on
       the RTL and the routed netlist). The sequence bench starts conversions
       in idle at 54 phases of the clock, from 0.1 ns to 249.9 ns after the
       edge, each after a whole clock in which the main gated clock gave no
       edge. Both benches: 0 failures and 0 unknown outputs (logic bench of
       the sign-off run named in the README). Closed.
   * - W4 A start in the last clock samples on top of the old held level
     - The hold is cleared from the stop until the next start. A start early
       in the last clock leaves the clear switch a few ns, so after a sense
       conversion at VDD the next VRECT code reads up to 1.15 LSB high.
     - medium
     - A sample begins no sooner than one clock after done rises, and the
       clear switch empties 1 pF within that clock.
     - Open: the isolation bench, with a VRECT conversion started in the last
       clock of a sense conversion at VDD, comes with the sense channel.
   * - W5 The sense bench's source is the easiest sensor, not the hardest
     - The hold is sampled from vss, so a sensor's pin capacitance shares its
       charge and recharges through the source resistance. Through 50 kOhm the
       held level is low by 0.82% at 44 pF, a gain error that no trim
       removes.
     - medium
     - The ports allow up to 50 kOhm with at most 5 pF, or 1 nF or more. The
       sense rows run at 50 kOhm and 5 pF, and a project row at 1 nF.
     - Open: rows sense_conversion_typical and sense_conversion_corners and
       the 1 nF project row come with the sense channel.
