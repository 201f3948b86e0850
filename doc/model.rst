Error model
===========

The error model (model/transfer.py) gives the code of ramp_adc against VRECT
from curves that block simulations at one corner provide. It carries the
linearity rows, which a whole-converter run cannot cover in CI, and it is held
to the transistors by the agreement bench.

Transfer
--------

VRECT is divided and held, the held level h is crossed by the ramp, and the
comparator's edge stops the counter. With t_cross(h) the ramp's crossing time
at trim 16 and t_delay(h) the comparator's delay, both in clocks after the ramp
release, the code is

.. code-block:: text

   code = floor(t_cross(h) * 100 / (84 + trim) + t_delay(h)) - 14

limited to 0 and 127. The count-mode reading is floor(2 f) modulo 128, with f
the fraction inside the floor less 14, which is the logic's half-clock count.
The trim scales only the crossing, because the trim changes the ramp current
and the delay belongs to the comparator.

======================================= ======================================================= ==========
Term                                    Source                                                  Netlist
======================================= ======================================================= ==========
h(VRECT): divider ratio, sampler error  divider and sampler at 11 levels from 0.4 to 2.2 V      schematic
droop of the hold                       the same runs, held on to 135 clocks after release      schematic
t_cross(h): ramp slope, nonlinearity    ramp core at 12 held levels from 0.02 to 0.30 V         extracted
t_delay(h): comparator delay, offset    the same runs, comparator edge less ramp crossing       extracted
comparator noise                        .noise of the noise bench at the comparator trip point  schematic
kT/C                                    1 pF at the corner's temperature                        formula
quantisation, designed offset           the floor and the 14 pre-ramp clocks                    design
======================================= ======================================================= ==========

The held level is read one clock after the sampling switch opens, as at the
ramp release, and the tap rises to VRECT when the divider opens. Each core
level runs in a deck of its own, with the hold stand-in of the linearity bench,
and the extracted core is what the models configuration gives.

Between the simulated points the curves are interpolated with monotone cubic
segments. A held level more than 3 mV outside the simulated ones is an error,
as is a VRECT outside the simulated range. The droop is applied at the
comparator's edge.

The random comparator offset is an input of the model (offset_v) and is zero in
the benches, because it shifts every code alike and calibration removes it.
The model leaves out the few nanoseconds by which the ramp release lags the
clock edge in the logic.

Trim and linearity
------------------

The model's trim is the production rule of model/calibration.py applied to the
model's own count-mode readings at 0.4 V and 2.05 V, at trim 16, with the
curves simulated at the corner's process, 1.2 V and 27 C. At tt these are the
corner's own curves. The linearity is then taken at the corner with that trim,
over the codes that lie wholly between VRECT of 1.0 V and 2.2 V. Each code's
width is the stretch of VRECT over which the model gives it, so a missing code
has width zero. DNL is the width against the mean width, less one. INL is the
distance of each code's lower edge from the line through the first and last
edges, in mean widths.

Benches
-------

The model bench (bench/model_bench.py) prints, among others:

======================== ==================================================
Figure                   Meaning
======================== ==================================================
inl_lsb                  largest INL after the model's trim
dnl_min_lsb              smallest DNL after the model's trim
trim_code                trim picked by the production rule on the model
held_error_min_lsb, max  sampler error against 2/15 of VRECT, 1.0 to 2.2 V
delay_min_ns, max        comparator delay over 0.02 to 0.30 V
ramp_inl_clk             ramp crossing against its best line
input_noise_lsb          comparator .noise and kT/C, an estimate
======================== ==================================================

The agreement bench (bench/agreement.py) runs at each {vrect}. It finds the
model's trim again from its own production runs, simulates the sampler and the
core around the held level at the corner, and converts the same VRECT on
transistors with that trim, as the trim bench does (whole converter, ramp core
extracted, logic in Icarus). It prints code_difference_lsb, the distance
between the two codes, and both fractional codes.

Results
-------

Figures from ``signoff sim signoff/ramp_adc.toml model`` and ``agreement`` at
each corner. The model's curves come from the extracted ramp core and the
schematic sampler, its noise from the schematic comparator. The transistor
codes come from whole conversions with the extracted ramp core.

========================================== ============== ============== ============== =====
Figure                                     tt             ss_cold        ff_hot         Limit
========================================== ============== ============== ============== =====
INL after the model's trim (LSB)           0.008          0.017          0.008          0.75
smallest DNL (LSB)                         -0.0005        -0.0016        -0.0017        -0.5
trim picked by the model                   16             25             7
code at 1.1 V, model and transistors       50, 50         50, 50         49, 49
code at 2.1 V, model and transistors       107, 107       107, 107       106, 106
fraction at 1.1 V, model less transistors  -0.02          +0.00          +0.14
fraction at 2.1 V, model less transistors  +0.04          +0.02          +0.26
sampler error, 1.0 to 2.2 V (LSB)          -0.62 to -0.53 -0.51 to -0.47 -0.80 to -0.71
comparator delay, 0.02 to 0.30 V (ns)      234 to 246     307 to 323     125 to 147
ramp crossing from its line (clock)        0.015          0.012          0.013
input-referred noise, estimate (LSB rms)   0.049          0.040          0.053
========================================== ============== ============== ============== =====

The model bench takes 59, 87 and 73 CPU seconds at tt, ss_cold and ff_hot.
One agreement run takes 80 to 87 CPU seconds, most of it in the whole
conversion.

Planted fault
-------------

tests/faults/circuit_model_mirror_load.patch draws the comparator's
first-stage mirror load 0.15 um wide and 5 um long, in the schematic and the
layout, and its build extracts the core again. The mirror node then sits about
0.3 V higher (0.51 V against 0.21 V at tt with 0.15 V on both inputs), the
input pair leaves saturation at low held levels, and the comparator trips
early by an amount that grows as the level falls. The model bench read an INL
of 1.13 LSB at tt and 2.90 LSB at ss_cold with the fault.
