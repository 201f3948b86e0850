Design review
=============

The plan of ramp_adc was reviewed before any circuit was designed, by reviewers
who had only the specification and the plan. They worked concrete cases through
it by hand and reported only faults they could show with a failing case. A
second reading of the plan and the specification added four cases (C1 to C4).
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
     - Production count mode in half LSBs, readings at 0.2 V and 1.85 V at
       trim 16, the half-count mean removed, offset code in quarter LSBs.
     - The trim bench (rows fs_error_trimmed, offset_calibrated) applies the
       rule of model/calibration.py to the integer count-mode codes. The
       pytest tests give that part trim 18, and fail on swapped levels and on a
       missing or garbled reading. At tt the trim bench read counts 19 and 79, chose trim 16
       and an offset code of -1.75 LSB, and left -0.76% full-scale error and
       +0.63 LSB of offset (schematic, after trim).
   * - R3 First conversion after power-down on an unsettled mirror
     - The gate line of the mirror (several pF) is charged by 10 nA alone, so
       20 us after pd falls the ramp current is 25% to 33% short.
     - high
     - A flipped source follower inside the reference loop drives the gate
       line. Its loop margin is above 80 degrees at every corner. Settling to
       0.3% takes 25 to 27 us, which moves a conversion started after 20 us by
       about 0.1 LSB.
     - Rows startup (at 1.6 V) and reference_loop. The sign-off run of 2026-12-20 gave -0.10, -0.06 and
       -0.12 LSB for startup and 83, 82 and 85 degrees of margin at tt,
       ss_cold and ff_hot (schematic).
   * - R4 Power-down current over 200 nA
     - A clock gate cell and flip-flops on the running clock, decap fill and
       subthreshold leakage at 70 C exceed the limit.
     - high
     - The raw clock meets pd in one NAND2 only, pd holds every flip-flop in
       reset, and the flow will fill with fill cells only.
     - Row powerdown_current at ff_hot, with the clock gate's share printed
       apart. The sign-off run of 2026-12-20 gave 623 nA at ff_hot
       (schematic), of which the logic leaks 612 nA and the clock gate 0.2 nA.
       The row is open in signoff/pending: the logic has 23 flip-flops, not 14,
       and its leakage alone is three times the limit.
   * - R5 No headroom at 2.2 V
     - 2.2 V crossed at 125.7 clocks leaves 2.3 LSB for delay, residual gain and
       comparator offset.
     - medium
     - The ramp is released two clocks before the count, so every code carries
       -2 LSB and 4.3 LSB of headroom stands at 2.2 V. C4 shows this is not
       enough for a three-sigma comparator offset.
     - Rows conversion_typical and conversion_corners at 2.2 V.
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
     - A flip-flop clocked by start clears done at once. It is released when
       the conversion runs.
     - Logic testbench: done is low one clock after start in every conversion,
       at twelve different levels.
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
     - Not fixed. More pre-ramp clocks change the designed offset of -2 LSB
       that the conversion rows are written against.
     - Open, listed in signoff/pending (case.top_headroom).
