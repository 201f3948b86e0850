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

All figures are schematic figures (no layout is drawn yet) from the sign-off run of 2026-12-20 (`signoff run signoff/ramp_adc.toml`), at the corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, wcs passives, 1.08 V, 0 C) and ff_hot (ff, bcs passives, 1.32 V, 70 C). In the whole-converter benches the control logic runs as its synthesised gate netlist in Icarus (see below); every analog block is on transistors.

| Figure | Limit | Result | Where |
|---|---|---|---|
| Code error at 1.0, 1.6, 2.2 V, before trim and calibration | ±3 LSB | -0.14, -0.43, -0.71 LSB | tt |
| Code error before trim | ±16% | -11.1% to +10.6%; 2.2 V clips at 127 at ss_cold (open) | all corners |
| Conversion time, start to done | 40 us | 35.7 us at 2.2 V; ss_cold 2.2 V not reported (open) | all corners |
| Supply current while converting | 6 uA | analog and VRECT 1.43 uA, output buffers 0.05 uA, logic switching not simulated (open) | tt |
| Power-down current, clock running | 200 nA | 623 nA, of which logic leakage 612 nA, clock gate 0.2 nA (open) | ff_hot, 2.2 V |
| Full-scale error after trim | ±2% | -0.76%, -0.18%, -0.38% (trim 16, 25, 6) | tt, ss_cold, ff_hot |
| Offset after calibration | ±1 LSB | +0.63, +0.26, +0.20 LSB | tt, ss_cold, ff_hot |
| Full-scale error before trim (stretch) | ±5% | -0.4%, +9.1%, -9.9% | tt, ss_cold, ff_hot |
| Offset before calibration, against -2 LSB | (printed) | +0.49, +0.76, +0.19 LSB | tt, ss_cold, ff_hot |
| First conversion 20 us after power-down | ±1 LSB | -0.10, -0.06, -0.12 LSB | tt, ss_cold, ff_hot, 1.6 V |
| Reference follower loop phase margin | 45 deg | 83, 82, 85 deg | tt, ss_cold, ff_hot |
| Trim span, code 0 to 31 | 30% | 31.0% | all corners |
| Largest and smallest trim step, 20 mismatch samples | 1.5%, 0.5% | 1.31%, 0.72% | tt |
| Comparator offset sigma, 30 mismatch samples (stretch) | 3 mV | 2.04 mV | tt |
| Input-referred noise, .noise on the comparator plus kT/C (estimate) | 0.25 LSB | 0.048, 0.039, 0.053 LSB rms | tt, ss_cold, ff_hot |
| Held sample against 2/15 of VRECT, before calibration | ±1 LSB | -0.80 to -0.47 LSB | all corners, 1.0 to 2.2 V |
| INL, DNL, model agreement, logic bench and flow | | not built yet (open) | |

Every open item is listed with its reason in signoff/pending.

One tt conversion at 1.6 V takes 62 s of CPU (ngspice with the logic in Icarus, measured with /usr/bin/time on the convert deck). The whole `signoff run` took 5 min 26 s of wall time and 42 CPU minutes on 8 cores, well inside the 30 minutes aimed at for CI.

The control logic does not run as transistors in the whole-converter benches. On its transistor netlist ngspice stops with "timestep too small" within a few clocks, whatever the solver settings (doc/failures.rst). The benches therefore co-simulate the synthesised gate netlist of adc_ctrl in Icarus through ngspice's d_cosim, with kit buffers on its outputs (bench/ramp_adc_cosim.spice). The power-down bench, where the logic holds still, runs the transistor netlist.

## Use

The kit is expected under `$PDK_ROOT` (default /opt/pdk). One conversion at typical, printing the code:

    make convert VRECT=1.6

The tests (trim rule, logic bench in Icarus on the RTL and on the synthesised netlist):

    make test

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, with ngspice, Yosys and Icarus Verilog. `make signoff` (or `signoff run signoff/ramp_adc.toml`) runs every bench at the three corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed, with its reason, in signoff/pending.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vrect | in | 1.0 to 2.2 V | harvester rail, measured, and the divider's supply |
| vdd, vdd_logic, vss | supply | 1.08 to 1.32 V | analog blocks, control logic, ground |
| iref | in | 10 nA, sunk by the tag | reference current, drawn from a PMOS mirror |
| clk | in | 4 MHz, VDD levels | conversion clock |
| start | in | one clock or more, from two clocks after pd falls | starts a conversion on its rising edge, opens the sample phase and clears done at once |
| count_mode | in | tied low in the tag | production count mode: code[6:0] carries the count in half LSBs, modulo 128 |
| pd | in | high = power-down | switches the logic's rail off, clamps its outputs to their idle levels, gates the clock and opens every bias path |
| trim[4:0] | in | 16 = nominal | ramp current (84 + trim)% of iref |
| code[6:0] | out | VDD levels | result, valid while done is high |
| done | out | VDD levels | rises one clock after the counter stops, falls at the next start |

The sample phase starts at the start edge and lasts 10 to 11 clocks, the start synchroniser included. One ramp reset clock follows, then at most 143 ramp clocks and one clock for done, so the longest conversion takes 156 clocks, 39 us at 4 MHz. The code is floor(VRECT/17.5 mV) - 14 by design, and reads 0 below zero and 127 at overflow. The production trim script (model/calibration.py) takes two count-mode conversions at 0.4 V and 2.05 V at trim 16, 1.2 V and 27 C, and returns the trim code and the offset code in eighths of an LSB, which the host stores and subtracts from every result.

In power-down the gated rail is off and only six kit cells stay on vdd_logic: the clock gate NAND2, the pd inverter, a two-flop reset synchroniser clocked by the gate, and two inverters that turn the active-low hold_release and ramp_run of the gated logic into hold_clear and ramp_reset (circuit/logic_power.spice, mirrored for Icarus in rtl/logic_always_on.sv). The gated logic is held in reset for two clocks after pd falls.

## Files

| Path | Content |
|---|---|
| circuit/ | one block a file: divider, sampler, ramp_source, bias, integrator, comparator, ramp_core, logic_power, ramp_adc |
| rtl/adc_ctrl.sv | conversion control on the gated rail |
| rtl/logic_always_on.sv | the always-on kit cells of circuit/logic_power.spice, for Icarus |
| scripts/ | Yosys script and the writer of the logic's SPICE subcircuit |
| bench/ | ngspice decks, the tag fixture around the IP, the top level with the logic co-simulated in Icarus, and the trim command bench |
| model/calibration.py | production trim rule |
| tests/ | pytest tests and the Icarus testbench of adc_ctrl |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
