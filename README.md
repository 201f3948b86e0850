# ramp_adc

ramp_adc is a 7-bit single-slope ADC on IHP SG13G2 that tells a passive 24 GHz RFID tag how much supply its rectifier delivers, so the tag's control logic starts the erase and program charge pumps only when the rail can carry them. The rail VRECT (1.0 to 2.2 V) is divided by 7.5 in a switched rhigh divider and sampled onto a 1 pF MIM hold capacitor through a thick-oxide switch whose gate is bootstrapped to about twice VDD. A 1.07 pF MIM integrator is then charged by a trimmed copy of the 10 nA reference current, and a PMOS-input comparator stops a 7-bit counter when the ramp passes the held sample. One LSB is 17.5 mV of VRECT and every code carries a designed offset of -14 LSB, because the ramp is released fourteen clocks before code 0. The control logic sits on a rail that a thick-oxide header switches off in power-down, with its outputs clamped to their idle levels. Gain and offset are calibrated once in production from two conversions in a half-LSB count mode.

```
 VRECT ──┬─ divider ── tap ── sampler ──── hold ─────────────►- ┐
         │  (rhigh 15 units,   (gate doubler,  (1 pF MIM)        comparator ── cmp ─┐
         │   sg13_hv switch)    sg13_hv switch)               ┌─►+ ┘ (blank)          │
 IREF ── ramp_source ── ramp ── integrator (1.07 pF MIM, reset) ┘                     │
 TRIM[4:0] ─┘ (cascoded PMOS mirror, follower, 5 binary legs)                         │
 CLK, START, PD, COUNT_MODE ──────────── adc_ctrl (sg13g2_stdcell) ◄──────────────────┘
 VDD_LOGIC ── logic_power (header, clamps, ├─► divider_en, sample, hold_clear, ramp_reset
              always-on cells) ── gated ───┘─► CODE[6:0], DONE
```

## Results

The datasheet (doc/datasheet.rst) gives every figure with its corner and source, the error budget, the production trim procedure and the plots. The main figures are below, at the corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, wcs passives, 1.08 V, 0 C) and ff_hot (ff, bcs passives, 1.32 V, 70 C). They come from the sign-off run of 2026-12-21 started at 20:15 UTC, which `.ci/run` made on a clean clone of commit ba544dd (`signoff run` on both configurations), except the logic's charge, which comes from `make logic-supply` on the same commit, run on the same routed logic. "Extracted" means the drawn ramp core's extracted netlist with the divider and sampler as schematics.

| Figure | Limit | tt, ss_cold, ff_hot | Source |
|---|---|---|---|
| Full-scale error after trim | ±2% | +0.07, +0.02, -0.09% | extracted |
| Offset after calibration | ±1 LSB | -0.08, +0.36, +0.01 LSB | extracted |
| INL over VRECT 1.0 to 2.2 V, after trim | 0.75 LSB | 0.008, 0.017, 0.007 LSB | model |
| Smallest DNL, after trim | -0.5 LSB | -0.0008, -0.0013, -0.0018 LSB | model |
| Model against transistor code at 1.1 and 2.1 V | 1.5 LSB | 0, 0, 0 LSB | model, extracted |
| Conversion time at 2.2 V, from a start after the wake time to done | 40 us | 35.7, 38.5, 32.7 us | extracted |
| Supply current while converting, tt | 6 uA | 3.36 uA estimate at 1.0 V (open) | extracted, and routed logic in transistor windows |
| Logic charge a clock over a conversion, tt, 1.0, 1.6, 2.2 V | | 0.433, 0.424, 0.418 pC (0.93 pC before the clock gating) | routed logic in transistor windows |
| Power-down current, ff_hot | 200 nA | 44.5 nA | schematic, routed logic |
| First conversion after pd falls, started two clocks after it | ±1 LSB | +0.09, +0.12, +0.53 LSB | extracted |
| Input-referred noise (estimate) | 0.25 LSB rms | 0.048, 0.039, 0.053 LSB rms | schematic |
| Full-scale error before trim (stretch) | ±5% | +0.07, +9.1, -9.0% | extracted |
| Comparator offset sigma (stretch) | 3 mV | 1.27, 1.27, 1.25 mV | schematic |
| Logic bench mismatches, unknown outputs | 0 | 0, 0 | Icarus, RTL and routed |
| Routed logic setup and hold slack, router and design rule violations | 0 ns, 0 ns, 0, 0 | +21.74 ns, +0.095 ns, 0, 0 | routed |
| Ramp core area | | 52,334 um2 | layout |

Three rows are open in signoff/pending. The supply current has no figure from a whole conversion with the logic on transistors, because ngspice cannot carry the kit's logic cells through one. Its estimate adds the analog blocks' 1.63 uA from the convert bench to the routed logic's 1.73 uA, composed from transistor windows of every phase of the conversion at 1.0 V, the worst of the three levels (doc/datasheet.rst, Supply current). The two rows of the sense channel wait for that channel, which is not built yet. The first conversion after power-down, started two clocks after pd falls and held through the 80-clock wake time, is within 1 LSB at every corner since the cascode gate line is driven by a follower (doc/failures.rst, First conversion late on the drawn core). The block benches and the startup bench were also run once at the crossing corners, outside CI (doc/crossings.rst).

One tt conversion at 1.6 V takes 35.5 s of CPU with the extracted core (its deck from `signoff sim` of the convert bench, run alone by ngspice on commit ba544dd, on an AMD EPYC host with 8 cores). `.ci/run` on a clean clone of ba544dd, with an empty HOME, took 10 min 29 s of wall time and 46.1 CPU minutes (44 min 19 s user, 1 min 46 s system, printed by the script's closing `times`) on the same host, with the sign-off of signoff/ramp_adc.toml taking 315 s of benches and 115 s of planted faults. Earlier runs of the script on this host took 12 min 27 s and 59.5 CPU minutes (6e3d798) and 9 min 57 s and 44.2 CPU minutes (d9bb41f, the same benches), so its CPU time spreads by about a quarter from run to run. A sign-off of signoff/ramp_adc.toml on 011b1f7, before the conversion decks started at the settled operating point, had taken 71.5 CPU minutes here, where an Intel Xeon host at 2.0 GHz had measured 105 to 130 for the whole script. The cost fell because the conversion decks start at the settled operating point instead of 40 us of settling and wake, the logic's transistor windows run outside CI, ramp_trim takes larger steps, comparator_offset sweeps coarsely before its fine sweep, and the trim bench converts the 2.2 V level in its trimmed deck. The benches that cost most were trim (about 9 minutes summed over its runs), agreement (7), convert (7), ramp_trim (5) and startup (4), from the times of their run folders in the run of 6e3d798.

The control logic does not run as transistors in the whole-converter benches. On its transistor netlist ngspice stops with "timestep too small" within a few clocks, whatever the solver settings (doc/failures.rst). The benches therefore co-simulate the synthesised gate netlist of adc_ctrl and the always-on cells in Icarus through ngspice's d_cosim, with kit buffers on its outputs (bench/ramp_adc_cosim.spice). The co-simulation build sets every timescale to 1 ns, so the logic advances in 1 ns steps. The conversion decks other than startup start at the converter's settled operating point with pd low. The co-simulation wrapper holds the always-on cells' pd high for the first 2 ns, so that Icarus resets the logic, and the start comes at 21.03 us, after the wake time. The power-down bench, where the logic holds still, runs the routed netlist as transistors, fill cells included, with the header, clamps and always-on cells of circuit/logic_power.spice. The logic's switching current comes from transistor windows of the routed netlist in every phase of a conversion, started from the states of an Icarus run of the same sequence (`make logic-supply`, outside CI, doc/datasheet.rst, Supply current).

## Control logic flow

adc_ctrl is placed and routed alone by the stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2), with its settings in flow/config.mk and its constraints in flow/constraint.sdc. Its supply is the gated rail. scripts/flow.sh runs the flow on two cores and repairs timing against the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty at once. It then times the routed design at each of the two corners in a session of its own, with the parasitics that the flow extracts and a 5% derate (0.95 early, 1.05 late), and prints the worst setup and hold slack over both and the router's last violation count. The same script is the flow bench of signoff/ramp_adc.toml. `make flow` writes the routed gate netlist (build/flow/adc_ctrl.v), the routed netlist from OpenROAD's write_cdl with its fill cells (build/flow/adc_ctrl.cdl), and the SPICE subcircuit that the power-down bench simulates (build/flow/adc_ctrl.spice, ports in the order of circuit/ramp_adc.spice).

| Port | Constraint | Reason |
|---|---|---|
| clk_logic | 250 ns, uncertainty 0.5 ns setup and 0.1 ns hold, driven by sg13g2_inv_1 | the always-on clock gate and its inverter. The falling comparator pair uses the other edge, so a path from one edge to the other has 125 ns |
| cmp, count_mode | 25 ns maximum delay, no hold check | asynchronous, each meets a synchroniser first |
| start | a clock of its own at start_seen, 25 ns maximum delay to and from the clk_logic registers and clock gates, no hold check | start_seen opens the sample phase at the edge itself and is synchronised by start_meta |
| reset_n | 0.1 to 2.0 ns after the falling edge of clk_logic, driven by sg13g2_dfrbp_1 | released by the always-on synchroniser half a clock before the registers' edge, so recovery and removal are timed |
| outputs | 50 ns output delay, 20 fF | the analog switches and the host act on levels |

The gated logic is clocked only where it changes. The always-on NAND2 gates the pin clock by pd alone, and an always-on inverter hands it to adc_ctrl in the pin's phase as clk_logic. Inside adc_ctrl two latched gates (sg13g2_lgcp_1) and four OR gates (sg13g2_or2_1) follow one another:

| Clock | Gate | Enabled while | Registers |
|---|---|---|---|
| clk_main | latched, on clk_logic | reset_n is high and the wake count runs, a conversion runs, or a register of the start or sequence group is about to change | cmp_rise_meta, cmp_rise_sync, and the five gates below |
| clk_start | latched, on clk_main | start_meta or start_sync is about to change | start_meta, start_sync |
| clk_sequence | OR, on clk_main | a sequence register is about to change | awake, running, ramping, dividing, sample_end, half_mode, half_step, done |
| clk_lower | OR, on clk_main | count[1:0] is about to change, on every counting clock | count[1:0] |
| clk_upper | OR, on clk_main | count[7:2] is about to change, on every fourth counting clock | count[7:2] |
| clk_fall | OR, on clk_main | a conversion runs in count mode | cmp_fall_meta (falling edge), cmp_fall_sync |

So clk_main runs from a start edge until done has risen and through the wake count, and stops in reset and in idle. The enables of clk_main and clk_start follow start_seen, which is asynchronous, so their latches can resolve late. On such an edge only start_meta, the first stage of a synchroniser, has an input that differs from its state. An OR gate holds its group's clock high while the group keeps its state. Its enable comes from rising-edge registers alone, so it changes at least one clock-to-output delay after clk_main has risen at the gate and settles long before clk_main falls. The timing reports check it as a clock gating setup against the falling edge. A shut OR gate draws 0.2 fC a clock, where a shut latched gate draws 12 fC (doc/datasheet.rst, Supply current). The reset synchroniser is clocked by an always-on NAND3 that stops its clock once reset_n is high, so in idle only the NAND2, its inverter and the main gate's clock input switch.

The two counter groups are both gated, so their clocks arrive through the same delay and no hold delay cell sits on the bits that change on every clock. The clock nets are left to the router (flow/cts.tcl), because each gate drives eight clock pins or fewer and a buffered tree under a gate would toggle on every clock it passes. The kit's fanout limit of 8 holds on every clock net, and the flow bench counts every pin over the kit's slew, capacitance or fanout limits at both corners (row flow_design_rules). Routing tracks follow the cell grid (0.48 um by 0.42 um on Metal1 to Metal5) with a global routing layer adjustment of 0.3. Empty sites get fill cells only, because the rail is decoupled by the MIM capacitor in logic_power. The kit has no tap cells.

The results below come from `make flow` in the CI run on ba544dd.

| Result | Value |
|---|---|
| Worst setup slack, slow and fast | +21.739 ns, +22.473 ns |
| Worst hold slack, slow and fast | +0.311 ns, +0.095 ns |
| Pins over the slew, capacitance or fanout limits | 0 |
| Router violations | 0 |
| Die, design area | 100.2 um by 100.2 um, 2,981 um2 of cells, 76% utilisation (65% set at the floorplan) |
| Cells | 213 and 179 fill cells. Of the 213, 23 flip-flops, 6 clock gates (2 latched, 4 OR), 15 port buffers, 13 buffers that the flow placed for fanout and wire length, 7 hold delay cells and no clock buffer |
| Run time of the flow's steps | 58 s (step table of build/flow/flow.log) |

## Logic verification

Two Icarus benches run adc_ctrl with the always-on cells of rtl/logic_always_on.sv and the output clamps, on the RTL and on a gate netlist. The sequence bench (tests/cases/adc_ctrl_tb.sv) drives a behavioural comparator edge at a chosen number of clocks after ramp release and compares divider_en, sample, hold_clear, ramp_reset and done with a reference model of the sequence (tests/cases/adc_ctrl_model.sv) half a clock apart, 20 ns after every clock edge and 1 ns after every start edge. The code is compared while done is high. Each conversion is also checked against floor of the crossing in clocks less 14 (in count mode, twice the crossing less 28, modulo 128), and against the 156-clock limit. The reset test (tests/cases/adc_ctrl_reset_tb.sv) counts every output bit that is x or z after pd falls, through the reset hold and while powered, with the gated flip-flops and latched clock gates made unknown in every power-down. The RTL's registers are held unknown until pd falls, because an unknown reset would let them take their next state, which no unpowered register does.

| Case | Bench |
|---|---|
| every normal code from 0 to 127 and overflow, start at spread phases of the clock | sequence |
| count mode over its range, both halves of the clock, below 0, at the top and without an edge | sequence |
| start of 20 ns, one clock, 4 us and held until done | sequence |
| start at eight phases of the last clock and 1 ns after done rises | sequence |
| start exactly two clocks after pd falls, pd at six phases of the clock, held through the wake time | sequence |
| starts right after the reset release, in the middle and at five phases of the last clock of the wake time, of 20 ns, one clock and 4 us, in count mode | sequence |
| starts exactly at the end of the wake time, and 1 ns and 40 ns after it | sequence |
| power-down during the wake count, with and without a held start, then a clean restart | sequence, reset |
| count_mode changed during the ramp, chatter after the first comparator edge | sequence |
| power-down during a conversion, then a clean restart | sequence, reset |
| power-up at eight phases of the clock, power-down in idle, sample, reset, ramp, the last clock and with done high, a power-down shorter than the reset hold | reset |
| a start in idle at 54 phases of the clock, from 0.1 ns to 249.9 ns after the rising edge, each after a whole clock in which the main gated clock gave no edge | sequence |
| at every power-up, the main gated clock stopped until the reset synchroniser releases reset_n, and running from the next rising edge | reset |

`bench/logic.py` builds and runs both benches, reads their logs and prints the totals as `failures` and `unknown_outputs`. A log line that is neither a failure, an unknown output nor the one summary line, or a summary whose counts differ from the lines above it, stops the bench with an error, as do a missing netlist and an error of iverilog or vvp. The benches need Icarus 13, the one first on the path, because Icarus 12 does not elaborate them. The logic bench of signoff/ramp_adc.toml reads the routed netlist of the flow, build/flow/adc_ctrl.v, and `make test` the synthesised one (`--netlist build/adc_ctrl/adc_ctrl.v`).

The benches assume that pd is high when the supply comes up. The gated flip-flops are reset only through the reset synchroniser after pd falls, so with pd low from power-on they stay unknown in Icarus. That case is not covered.

## Layout

The ramp core is drawn by layout/ramp_core.tcl from the kit's device generators in Magic and takes 52,334 um2 (253.0 um by 206.9 um, with its tap ring). Its mirror units form one common-centroid array of 13 by 21 with a ring of dummies, and every trim leg lies symmetric about the centre. The cascodes are grouped by leg in four rows at the foot of the array, so the ramp net stays short. The comparator's input pair is a cross-coupled quad with dummies, and the reset switch sits at the ramp capacitor's top plate. The follower and its load resistor have a block of their own, away from the ramp_reset track. The core is clean in the kit's DRC and matches its schematic in LVS.

![ramp core layout](doc/ramp_core_layout.png)

## Use

The kit is expected under `$PDK_ROOT` (default /opt/pdk). One conversion at typical, printing the code:

    make convert VRECT=1.6

The tests (trim rule, error model, logic benches in Icarus on the RTL and on the synthesised netlist, the reading of their logs, netlist scripts):

    make test

The logic benches alone, printing the figures that sign-off reads:

    make logic-bench

`make flow` routes the control logic into build/flow/ and prints its slack and router violations (about 2.5 minutes on two cores). `make plots` runs a conversion and the model bench at tt and the startup bench at ff_hot, and draws doc/ramp_conversion.png, doc/wake.png, doc/transfer.png and doc/linearity.png (about 10 CPU minutes). `make layout` draws the ramp core into build/layout/ramp_core.gds, extracts it and writes the netlist with its parallel units merged, which the benches simulate. `make crossings` runs the block benches and the startup bench once at the crossing corners (doc/crossings.rst), and `make crossings CROSSINGS=startup` the named benches alone. `make logic-supply` runs the control logic on transistors in windows of every phase of a conversion and prints its charge a clock and current (bench/logic_supply.toml, about 55 CPU minutes, 10 minutes on 8 cores), outside CI.

## Sign-off

The project needs `signoff`, a sign-off tool, with ngspice, Yosys, Icarus Verilog, Magic, KLayout, and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow). `make signoff` runs `signoff run` on both configurations. signoff/ramp_core.toml (kind analog) holds the drawn ramp core to DRC, LVS and its linearity row on the extracted netlist. signoff/ramp_adc.toml (kind models) runs every bench of the converter at the three corners, with the extracted ramp core in place of its schematic, and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed, with its reason, in signoff/pending.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vrect | in | 1.0 to 2.2 V | harvester rail, measured, and the divider's supply |
| vdd, vdd_logic, vss | supply | 1.08 to 1.32 V | analog blocks, control logic, ground |
| iref | in | 10 nA, sunk by the tag, with 1 pF from iref to vss. With 100 fF or less at the pin the reference loop does not settle after pd falls and the codes are wrong. | reference current, drawn from a PMOS mirror |
| clk | in | 4 MHz, VDD levels | conversion clock |
| start | in | one clock or longer, from three clocks after pd falls | starts a conversion on its rising edge, opens the sample phase and clears done at once. A start within the wake time (80 clocks from the reset release, which comes at the second falling clock edge after pd falls) is held, and its conversion begins when the wake time ends |
| count_mode | in | tied low in the tag | production count mode: code[6:0] carries the count in half LSBs, modulo 128 |
| pd | in | high = power-down | switches the logic's rail off, clamps its outputs to their idle levels, gates the clock and opens every bias path |
| trim[4:0] | in | 16 = nominal | ramp current (84 + trim)% of iref |
| code[6:0] | out | VDD levels | result, valid while done is high. It reads 0 while the counter runs and shows the result from the counter's stop, one clock before done rises |
| done | out | VDD levels | rises one clock after the counter stops, falls at the next start |

The wake time is 80 clocks (20 us at 4 MHz) from the release of the logic's reset, which comes at the second falling clock edge after pd falls, so a conversion begins no sooner than about 20.3 us after pd falls. A start that comes within the wake time is held, and its sample phase opens when the wake time ends, from which the conversion time counts. Otherwise the sample phase starts at the start edge. It lasts 10 to 11 clocks, the start synchroniser included. One ramp reset clock follows, then at most 143 ramp clocks and one clock for done, so the longest conversion takes 156 clocks, 39 us at 4 MHz. The code is floor(VRECT/17.5 mV) - 14 by design, and reads 0 below zero and 127 at overflow. The production trim script (`python3 -m model.calibration --low 0.4 COUNT --high 2.05 COUNT`) takes two count-mode conversions at 0.4 V and 2.05 V at trim 16, 1.2 V and 27 C, and prints the trim code and the offset code in eighths of an LSB, which the host stores and subtracts from every result, or exits non-zero with a message.

In power-down the gated rail is off and only eight kit cells stay on vdd_logic: the clock gate NAND2 and the inverter that hands its clock to the gated logic, the pd inverter, a two-flop reset synchroniser with the NAND3 that clocks it until it releases, and two inverters that turn the active-low hold_release and ramp_run of the gated logic into hold_clear and ramp_reset (circuit/logic_power.spice, mirrored for Icarus in rtl/logic_always_on.sv).

## Files

| Path | Content |
|---|---|
| circuit/ | one block a file: divider, sampler, ramp_source, bias, integrator, comparator, ramp_core, logic_power, ramp_adc |
| rtl/adc_ctrl.sv | conversion control on the gated rail |
| rtl/logic_always_on.sv | the always-on kit cells of circuit/logic_power.spice, for Icarus |
| layout/ | the ramp core's Magic script, the rhigh layer fix for its GDS, and the script that draws doc/ramp_core_layout.png from the GDS |
| flow/ | OpenROAD flow settings, constraints, tracks and the per-corner timing of adc_ctrl |
| scripts/ | Yosys script, the writers of the logic's SPICE subcircuits from Yosys and from the routed CDL, the flow script and the reader of its reports, the merger of parallel extracted devices, the crossing runs, and the datasheet plots |
| bench/ | ngspice decks, the tag fixture around the IP, the top level with the logic co-simulated in Icarus, the logic's supply bench on transistors, and the trim, logic, model and agreement command benches |
| model/ | production trim rule (calibration.py) and the error model (transfer.py, doc/model.rst) |
| tests/ | pytest tests, the Icarus testbenches of adc_ctrl with its reference model, and the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossing corners, the error model, the layout plot (generated by layout/ramp_core_png.py) and the conversion, wake, transfer and linearity plots (generated by scripts/plots.py) |
