Corner crossings
================

The locked corners of ramp_adc pair slow transistors with low supply, cold and
high-valued passives (ss_cold), and fast transistors with high supply, hot and
low-valued passives (ff_hot). The specification's ranges also allow the other
pairings. Each block's shortest testbench was run once at these crossings,
outside CI, on the schematics, except core_linearity and startup, which run the
drawn ramp core's extraction. No row was missed. core_linearity on the
schematic core stopped with "timestep too small" at every pairing at 0 C
(design failures, Linearity bench on the schematic core at 0 C), so it now runs
on the extracted core, as its rows do.

Corners
-------

============ =========== ========================== ============ ================
Corner       Transistors Resistors, MIM caps, HBTs  VDD (V)      Temperature (C)
============ =========== ========================== ============ ================
ss_hot       ss          wcs                        1.32         70
ff_cold      ff          bcs                        1.08         0
ss_bcs       ss          bcs                        1.08, 1.32   0, 70
ff_wcs       ff          wcs                        1.08, 1.32   0, 70
ff_hot_low   ff          bcs                        1.08         70
ss_cold_high ss          wcs                        1.32         0
============ =========== ========================== ============ ================

ss_hot and ff_cold cross the transistor corners with the other end of supply
and temperature, and keep the passives of their process as the locked corners
do. ss_bcs and ff_wcs cross the passives against the transistors. These two
were run at all four pairings of the supply and temperature ends instead of at
one end chosen in advance. The pairing that came out worst is named with each block's results.
The power-down testbench simulates the whole converter with its logic and was
run at ss_hot and ff_cold only. The startup testbench, a whole converter with
its logic co-simulated, was run at ff_hot_low and ss_cold_high, which pair each
locked corner's process and temperature with the other end of the supply.

Running
-------

``make crossings`` runs scripts/crossings.py. The script writes
build/crossings/ramp_adc.toml, which includes signoff/ramp_adc.toml and adds the
six corners. It then runs ``signoff sim`` once for each bench and corner, with
``--schematic`` except for core_linearity and startup, and with ``--samples 0``
where a bench has mismatch rows. ``make crossings CROSSINGS=startup`` runs the
named benches alone and writes their summary apart. At
ss_bcs and ff_wcs it adds ``--at vdd=1.08,1.32 --at temp=0,70``. Every run has
one ngspice thread, and two runs go at a time. A bench that is missing from
signoff/ramp_adc.toml is taken from signoff/ramp_core.toml in the same way.

What a run printed is kept in build/crossings/BENCH/CORNER.log, and its decks and
ngspice logs in build/crossings/BENCH/CORNER/spec. build/crossings/summary.txt
collects every printout with its exit status, and the git blob of every circuit,
deck and configuration at the start. The script exits with 1 when a run fails,
misses a row or cannot run, or when a circuit, its deck or a configuration
changes while it runs.

The results below were made by ``make crossings`` on 2026-12-21 in 8 min 20 s of
wall time (16 min 21 s of CPU time). core_linearity and startup were then run
again alone, after the bench and the decks changed, in 5 min 19 s (10 min 23 s
of CPU time) and 2 min 13 s (3 min 57 s of CPU time). The comparator simulated
was circuit/comparator.spice at blob c8746e885112b1889327f7d14e77e41727af3853
(``git hash-object``). The ramp core's schematic carries no estimated wire
loads, because they were taken out for the drawn core.

Results
-------

Every figure is schematic. Rows with mismatch samples (trim_step_max,
trim_step_min, comparator_offset_sigma and comparator_offset_sigma_corners) were
left out. Their benches' nominal figures are given for reference and judge
nothing.

The comparator testbenches hold no kit passives, so their passive crossings
repeat the transistor corner at the same supply and temperature. ss_bcs at
1.32 V and 70 C gives exactly the figures of ss_hot, and ff_wcs at 1.08 V and
0 C those of ff_cold.

Divider and sampler
~~~~~~~~~~~~~~~~~~~

Bench sampler at VRECT of 1.0 and 2.2 V, row sampler_held_error (within
±1 LSB). The worst pairing is high supply and cold, at -0.74 LSB for both
passive crossings. The error grows by 0.16 to 0.28 LSB from 1.08 to 1.32 V,
which points at the channel charge that the switch, with its gate bootstrapped
from VDD, leaves on the hold capacitor when it opens.

=========== ======= ======== ================ ================ ======
Corner      VDD (V) Temp (C) At 1.0 V (LSB)   At 2.2 V (LSB)   Status
=========== ======= ======== ================ ================ ======
ss_hot      1.32    70       -0.61            -0.56            met
ff_cold     1.08    0        -0.63            -0.52            met
ss_bcs      1.08    0        -0.53            -0.38            met
ss_bcs      1.32    0        -0.74            -0.66            met
ss_bcs      1.08    70       -0.50            -0.32            met
ss_bcs      1.32    70       -0.71            -0.61            met
ff_wcs      1.08    0        -0.57            -0.56            met
ff_wcs      1.32    0        -0.73            -0.74            met
ff_wcs      1.08    70       -0.52            -0.45            met
ff_wcs      1.32    70       -0.68            -0.63            met
=========== ======= ======== ================ ================ ======

The droop over the 35 us hold stays below 0.002 LSB everywhere.

Ramp source and bias
~~~~~~~~~~~~~~~~~~~~

Bench ramp_trim without mismatch samples, row trim_span (at least 30%). The
step figures are nominal, against trim_step_max (at most 1.5%) and
trim_step_min (at least 0.5%), which are judged with mismatch. No pairing moves
the span by more than 0.01%, and the current at code 16 stays within 0.02% of
10 nA.

=========== ======= ======== =============== ======== ============ ============= ======
Corner      VDD (V) Temp (C) Code 16 (nA)    Span (%) Largest step Smallest step Status
                                                      (%)          (%)
=========== ======= ======== =============== ======== ============ ============= ======
ss_hot      1.32    70       10.000          31.00    1.00         1.00          met
ff_cold     1.08    0        9.998           31.00    1.00         1.00          met
ss_bcs      1.08    0        9.999           31.00    1.00         1.00          met
ss_bcs      1.32    0        9.999           31.00    1.00         1.00          met
ss_bcs      1.08    70       10.000          31.00    1.00         1.00          met
ss_bcs      1.32    70       10.000          31.00    1.00         1.00          met
ff_wcs      1.08    0        9.998           31.00    1.00         1.00          met
ff_wcs      1.32    0        9.998           31.00    1.00         1.00          met
ff_wcs      1.08    70       9.999           31.00    1.00         1.00          met
ff_wcs      1.32    70       9.998           31.00    1.00         1.00          met
=========== ======= ======== =============== ======== ============ ============= ======

Bench reference_loop, row reference_loop (phase margin of at least 45 deg). The
lowest margin is at 1.08 V and 0 C, about 1.6 deg below the highest.

=========== ======= ======== ==================== ================== ======
Corner      VDD (V) Temp (C) Unity gain (kHz)     Phase margin (deg) Status
=========== ======= ======== ==================== ================== ======
ss_hot      1.32    70       43.4                 85.5               met
ff_cold     1.08    0        56.7                 84.7               met
ss_bcs      1.08    0        55.6                 84.3               met
ss_bcs      1.32    0        55.5                 85.2               met
ss_bcs      1.08    70       43.3                 84.8               met
ss_bcs      1.32    70       43.1                 85.7               met
ff_wcs      1.08    0        57.0                 84.4               met
ff_wcs      1.32    0        56.8                 85.4               met
ff_wcs      1.08    70       40.9                 85.2               met
ff_wcs      1.32    70       40.5                 85.9               met
=========== ======= ======== ==================== ================== ======

Comparator
~~~~~~~~~~

Bench comparator_offset without mismatch samples. Its offset rows are sigmas
over 30 samples and the crossing delay has no row, so nothing here is judged.
The figures are the systematic offset at a held level of 0.15 V and the delay
at the ramp's slope.

=========== ======= ======== =========== ==========
Corner      VDD (V) Temp (C) Offset (mV) Delay (ns)
=========== ======= ======== =========== ==========
ss_hot      1.32    70       -0.004      125.9
ff_cold     1.08    0        -0.134      89.5
ss_bcs      1.08    0        0.412       158.5
ss_bcs      1.32    0        0.259       140.8
ss_bcs      1.08    70       0.155       144.5
ss_bcs      1.32    70       -0.004      125.9
ff_wcs      1.08    0        -0.134      89.5
ff_wcs      1.32    0        -0.218      78.4
ff_wcs      1.08    70       -0.522      57.3
ff_wcs      1.32    70       -0.658      41.7
=========== ======= ======== =========== ==========

Bench noise, row input_noise (at most 0.25 LSB rms). This is the schematic
estimate from .noise on the comparator plus kT/C of the 1 pF hold capacitor.
The hot pairings are the worst, at 0.054 LSB rms.

=========== ======= ======== ================= ============ ============= ======
Corner      VDD (V) Temp (C) Comparator (uV)   kT/C (uV)    Input (LSB)   Status
=========== ======= ======== ================= ============ ============= ======
ss_hot      1.32    70       103.1             68.8         0.053         met
ff_cold     1.08    0        86.9              61.4         0.046         met
ss_bcs      1.08    0        68.0              61.4         0.039         met
ss_bcs      1.32    0        84.7              61.4         0.045         met
ss_bcs      1.08    70       89.2              68.8         0.048         met
ss_bcs      1.32    70       103.1             68.8         0.053         met
ff_wcs      1.08    0        86.9              61.4         0.046         met
ff_wcs      1.32    0        86.3              61.4         0.045         met
ff_wcs      1.08    70       104.6             68.8         0.054         met
ff_wcs      1.32    70       103.2             68.8         0.053         met
=========== ======= ======== ================= ============ ============= ======

Integrator and comparator
~~~~~~~~~~~~~~~~~~~~~~~~~

Bench core_linearity, row comparator_delay_spread (within ±0.15 clock), on the
extracted ramp core. The bench also prints the INL of the comparator edge
times. Its row (at most 0.75 LSB) belongs to the drawn ramp core's own limits,
which signoff/ramp_adc.toml does not include, so signoff printed the INL without
judging it. Every INL figure is below 0.05 LSB. The worst pairing is the slow
transistors at 1.08 V and 0 C, where the comparator is slowest. The ramp top is
the ramp's level 150 clocks after release. It follows the MIM capacitor's
corner and has no row. These runs were made again alone (``make crossings
CROSSINGS=core_linearity``) after the bench gained its node shunt (design
failures, Linearity bench operating point at ss, 1.32 V and 0 C).

=========== ======= ======== ======== ============= ============= ============= ============ ======
Corner      VDD (V) Temp (C) INL      Delay spread  Delay at      Delay at      Ramp top (V) Status
                             (LSB)    (clock)       53 mV (ns)    0.30 V (ns)
=========== ======= ======== ======== ============= ============= ============= ============ ======
ss_hot      1.32    70       0.012    -0.032        266.0         273.9         0.319        met
ff_cold     1.08    0        0.011    -0.048        205.4         217.4         0.383        met
ss_bcs      1.08    0        0.040    -0.002        296.5         297.0         0.382        met
ss_bcs      1.32    0        0.030    -0.015        267.2         271.0         0.382        met
ss_bcs      1.08    70       0.020    -0.023        283.1         288.8         0.381        met
ss_bcs      1.32    70       0.014    -0.031        256.6         264.3         0.381        met
ff_wcs      1.08    0        0.008    -0.049        210.4         222.7         0.320        met
ff_wcs      1.32    0        0.008    -0.056        189.1         203.0         0.320        met
ff_wcs      1.08    70       0.011    -0.056        152.8         166.8         0.319        met
ff_wcs      1.32    70       0.014    -0.064        128.0         144.0         0.319        met
=========== ======= ======== ======== ============= ============= ============= ============ ======

Power-down
~~~~~~~~~~

Bench powerdown at VRECT of 2.2 V, ramp_adc and its logic on transistors. Row
powerdown_current (at most 200 nA) is stated at ff_hot and was applied here as
the same bound.

=========== ======= ======== ============= ============= ============ ============ ======
Corner      VDD (V) Temp (C) Supply (nA)   Analog (nA)   Logic (nA)   VRECT (nA)   Status
=========== ======= ======== ============= ============= ============ ============ ======
ss_hot      1.32    70       1.33          0.91          0.41         0.004        met
ff_cold     1.08    0        3.01          0.79          2.21         0.001        met
=========== ======= ======== ============= ============= ============ ============ ======

Wake from power-down
~~~~~~~~~~~~~~~~~~~~

Bench startup at VRECT of 1.6 V, row startup (within ±1 LSB), on the extracted
ramp core with the logic co-simulated: the first start two clocks after pd
falls, held through the wake time of 80 clocks, against a settled conversion.
Both pairings read less than the locked corner ff_hot. With the earlier decks,
before the hold and the ramp were given their power-down level at the start,
they read +0.04 and +0.02 LSB at 80 clocks and +0.11 and +0.09 LSB at 72
clocks (a separate build of the logic).

============ ======= ======== ============ ============== ============ ======
Corner       VDD (V) Temp (C) First code   Settled code   Error (LSB)  Status
============ ======= ======== ============ ============== ============ ======
ff_hot_low   1.08    70       70.350       70.239         +0.111       met
ss_cold_high 1.32    0        87.227       87.127         +0.099       met
============ ======= ======== ============ ============== ============ ======

Not covered
-----------

The crossings judge no mismatch rows, the sampler at VRECT of 1.1 and 2.1 V, or
the power-down current at the passive crossings. The whole conversion and the
trim were not run at the crossings.
