# ramp_adc

ramp_adc is a 7-bit single-slope ADC on IHP SG13G2 that tells a passive 24 GHz RFID tag how much supply its rectifier delivers, so the tag's control logic starts the erase and program charge pumps only when the rail can carry them. The rail VRECT (1.0 to 2.2 V) is divided by 7.5 in a switched rhigh divider and sampled onto a 1 pF MIM hold capacitor through a thick-oxide switch whose gate is bootstrapped to about twice VDD. A 1.07 pF MIM integrator is then charged by a trimmed copy of the 10 nA reference current, and a PMOS-input comparator stops a 7-bit counter when the ramp passes the held sample. One LSB is 17.5 mV of VRECT and every code carries a designed offset of -2 LSB. Gain and offset are calibrated once in production from two conversions in a half-LSB count mode.

```
 VRECT ──┬─ divider ── tap ── sampler ──── hold ─────────────►- ┐
         │  (rhigh 15 units,   (gate doubler,  (1 pF MIM)        comparator ── cmp ─┐
         │   sg13_hv switch)    sg13_hv switch)               ┌─►+ ┘ (blank)          │
 IREF ── ramp_source ── ramp ── integrator (1.07 pF MIM, reset) ┘                     │
 TRIM[4:0] ─┘ (cascoded PMOS mirror, follower, 5 binary legs)                         │
 CLK, START, PD, COUNT_MODE ──────────── adc_ctrl (sg13g2_stdcell) ◄──────────────────┘
                                           ├─► divider_en, sample, hold_clear, ramp_reset
                                           └─► CODE[6:0], DONE
```

## Results

RESULTS_TABLE

## Use

The kit is expected under `$PDK_ROOT` (default /opt/pdk). One conversion at typical, printing the code:

    make convert VRECT=1.6

The tests (trim rule, logic bench in Icarus on the RTL and on the synthesised netlist):

    make test

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, with ngspice, Yosys and Icarus Verilog. `make signoff` (or `signoff run signoff/ramp_adc.toml`) runs every bench at the three corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed, with its reason, in signoff/pending.

## Files

| Path | Content |
|---|---|
| circuit/ | one block a file: divider, sampler, ramp_source, bias, integrator, comparator, ramp_core, ramp_adc |
| rtl/adc_ctrl.sv | conversion control |
| scripts/ | Yosys script and the writer of the logic's SPICE subcircuit |
| bench/ | ngspice decks, the tag fixture around the IP, and the trim command bench |
| model/calibration.py | production trim rule |
| tests/ | pytest tests and the Icarus testbench of adc_ctrl |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
