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
power-down. Its outputs are clamped to their idle levels there, and six
always-on kit cells keep the clock gate, the pd inverter, a two-flop reset
synchroniser and the two active-low outputs that reset the ramp and clear the
hold.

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
     - 5 nA line, comparator bias of 45 nA, cascode gate line from a stacked
       replica
   * - integrator
     - 1.07 pF cap_cmim with its sg13_hv reset switch at the top plate
   * - comparator
     - PMOS pair with a split tail, common-source second stage, output
       inverter, blanking while the ramp is reset
   * - adc_ctrl
     - 22 flip-flops of sg13g2_stdcell on the gated rail: sequence, counter,
       count mode, done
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
     - 10 nA, sunk by the tag
     - reference current, drawn from a PMOS mirror
   * - clk
     - in
     - 4 MHz, VDD levels
     - conversion clock
   * - start
     - in
     - one clock or longer
     - rising edge starts a conversion, opens the sample phase and clears
       done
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
     - result, valid while done is high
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
   * - First start after pd falls
     - 2 clocks
     -
     -

pd must be high while the supply comes up, because the gated flip-flops are
reset only through the synchroniser after pd falls. The startup row of the
specification asks for a first conversion within 1 LSB when it starts 20 us
after pd falls.

Conversion
----------

The sample phase starts at the start edge and lasts 10 to 11 clocks, the start
synchroniser included. One clock resets the ramp, which is then released 14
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
