regtap datasheet
================

regtap is a 10-bit set-point DAC that gives a regulator its reference, built
in IHP SG13G2. It divides a 1.2 V reference with a segmented resistor string
and drives VOUT from 0 to 2.4 V through a gain-of-2 buffer, so one LSB is
2.344 mV at VOUT. At power-up it trims its own midscale offset with two SAR
searches whose comparator inputs are swapped, so the comparator's own offset
cancels. The analog channel runs from VDD (3.0 to 3.6 V), the calibration
logic from VDDL (1.2 V), and both are specified from -40 to 125 C.

Features:

- 5-bit rppd coarse string with one-hot NMOS tap-switch pairs, 5-bit rhigh
  fine string read through an NMOS tree, boundary DNL within 0.5 LSB.
- Class-AB buffer, stable from 10 to 200 pF.
- 7-bit offset-trim current DAC (6-bit search plus a half step), calibrated
  within 46.5 us of enable at a 1 MHz clock.
- Supply monitor that restarts calibration after a supply drop, and clamps
  every level shifter while VDDL is low.
- Output pulled to VSS while powered down, never above 1.25 V before ready.

Block diagram
-------------

::

   VREF --+-- coarse string, 32 x 1 kohm rppd --+-- VSS
          |   one-hot NMOS tap-switch pairs     |
          +-> fine string, 32 x rhigh, NMOS 5-level tree --> DAC
   DAC --> buffer (+) -- VOUT --+-- load, 10 to 200 pF
           buffer (-) <- FB <---+ feedback, 2 x 40 kohm rsil
   trim_dac (7 bits) ==> buffer       bias ==> buffer, trim_dac, comparator
   comparator(VOUT, VREF, swap) --> regtap_ctrl (VDDL logic)
   supply_monitor(VDD, VDDL, VREF) --> SUPOK --> regtap_ctrl
   regtap_ctrl --> 48 level shifters --> string, trim_dac, comparator, PWREN

Pins
----

The macro is the analog channel (``spice/regtap.spice``) together with its
calibration logic (``rtl/regtap_ctrl.sv``). You connect the pins below. The
nets between the logic and the channel (SEL, FINE, TRIM, SWAP, CMPCLK,
CMPEN, PWREN, CMPOUT, SUPOK) are internal.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - analog supply, 3.0 to 3.6 V
   * - VDDL
     - supply
     - logic supply, 1.08 to 1.32 V
   * - VSS
     - supply
     - ground
   * - VREF
     - input
     - 1.2 V reference, loaded by the 32 kohm coarse string (37.5 uA)
   * - VOUT
     - output
     - 0 to 2.4 V, 10 to 200 pF load
   * - clk
     - input
     - 1 MHz clock, VDDL levels
   * - en
     - input
     - enable, VDDL levels; low powers the channel down and resets the logic
   * - code[9:0]
     - input
     - output code, registered on every rising clock edge once calibrated
   * - ready
     - output
     - VOUT follows code
   * - cal_sat
     - output
     - a search ended at either end of the trim range

Operation
---------

Power-up
   Raise VDD, VDDL and VREF in any order and hold en high. The logic stays
   in reset while en is low or SUPOK is low. SUPOK rises 2.8 to 7.1 us after
   VDD has passed its rising threshold (2.84 to 2.86 V), VDDL has passed
   0.82 V and VREF is present. The reset is released through two flops, and
   then PWREN starts the bias, buffer and comparator.

Calibration
   The logic holds code 512 (VOUT = 1.2 V) and waits 16 cycles while the
   bias starts and VOUT settles from below. Search A (swap low) and search B
   (swap high) each find a 6-bit trim code in 12 cycles, one bit every two
   cycles. The logic then loads A + B + 1 in half steps, which puts VOUT in
   the middle of the interval that holds the crossing, whatever the
   comparator's offset. ready rises 4 cycles later. cal_sat rises with it if
   either search ended at code 0 or 63, which means the offset lies outside
   the trim range and the midscale error can exceed 3 LSB.

Code updates
   Once ready is high, code is registered on every clock edge, and the
   coarse select comes straight from a flop, so a code change never turns a
   third segment on. A step of 64 codes settles to 0.5 LSB in about 1.2 us
   with 50 pF.

Power-down
   Pull en low. The logic resets at once, PWREN falls, the bias, buffer and
   comparator stop drawing current, and an NMOS pulls VOUT to VSS, so
   200 pF empties within 1 us. The coarse string keeps drawing its 37.5 uA
   from VREF. A fall of SUPOK does the same and restarts calibration when it
   rises again.

Electrical characteristics
--------------------------

Every row of the specification is listed below, with its limit and the
least, typical and greatest value over the four corners, their mismatch
samples and the loads and levels that a row names. The corners are below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors
     - VDD
     - VDDL
     - Temperature
   * - typical
     - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 125 C
   * - slow_hot
     - ss
     - bcs
     - 3.0 V
     - 1.08 V
     - 125 C

The Typ column is the typical corner without mismatch. The Source column says what was simulated:
the schematic blocks with the extracted string (C only) for the channel
benches, the schematic for benches without the string, and the model for
the model's rows. The logic rows come from the RTL in Icarus and from the
routed layout of the logic in OpenROAD.

.. include:: electrical.rst

Supply current
--------------

The channel draws 165.9 uA from VDD, VDDL and VREF together at typical with
code 1023 and the comparator off (row supply_current, release run). Of this,
37.5 uA flows from VREF through the coarse string, which draws it also while
the channel is powered down. The logic is not in that figure, because it
runs as RTL in the benches. Its power from the routed flow, 8.67 uW at
1 MHz at the fast corner (1.32 V, -40 C), adds 6.6 uA from VDDL.

Logic
-----

regtap_ctrl is synthesised, placed and routed by the kit's stock OpenROAD
flow on sg13g2_stdcell (``flow/run.sh``, ``doc/flow.rst``). The release run
gives the figures below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Standard cells (fill excluded)
     - 518
   * - Cell area
     - 8072 um2
   * - Power at 1 MHz, fast corner (OpenSTA default activity)
     - 8.67 uW
   * - Worst setup slack, slow and fast corners with 5 % derate
     - 19.5 ns (the 20 ns bound on en and supply_ok; 497.6 ns on the worst clocked path)
   * - Worst hold slack
     - 0.112 ns
   * - Violations after detailed routing
     - 0

A self-checking testbench around a behavioural channel checks the logic
(offsets across the whole trim range, comparator offsets of both signs, the
half-step average, restarts from every state and code tracking), and a reset
test from an all-unknown start checks that no output is left unknown.

Model
-----

The model in ``model/`` computes every code's VOUT from unit resistances,
switch resistance and leakage, buffer offset and noise that its bench takes
from block simulations at the same corner, and compares its worst boundary
DNL with its own transistor run (``doc/model.rst``). It gives the INL over
mismatch draws, which is too long a record for the transistor benches.

Curves
------

The curves are drawn by ``scripts/plots.py`` from the sign-off run that the
table names.

.. figure:: plots/dnl.png

   Boundary DNL at VOUT at the corner where it is worst.

.. figure:: plots/inl.png

   Worst INL over codes 32 to 1023 in each of the model's mismatch draws.

.. figure:: plots/calibration.png

   VOUT and the trim code from en rising, through both searches, to codes
   1000, 32 and 528, at typical with the logic in the loop.

.. figure:: plots/step.png

   Code 480 to 544 and back into 50 pF, at the corner where settling is
   slowest.

.. figure:: plots/loop.png

   Buffer loop gain and phase with 10, 50 and 200 pF, at the corner with the
   least phase margin.

.. figure:: plots/noise.png

   Output noise density at code 528.

.. figure:: plots/string_dac_layout.png

   The drawn string core, 178.75 x 73.10 um.

Known limits
------------

Every row of the specification is met in the release run, and
``signoff run --release`` ends in ``SIGNOFF PASS`` on both configurations.
The items below are still open and are listed in ``signoff/pending``, which
CI prints after every run.

- Some power-sequencing cases of ``make sequence`` have not been repeated on
  the present buffer, and a few of them stop in the simulator
  (``doc/sequencing.rst``).
- The trim DAC draws about 6.7 uA at typical against its 5 uA share of the
  supply budget. The supply row is met.
- At crossed corners that the sign-off does not run, the trim range is
  27.6 mV up and 28.5 mV down against 30 mV, and the dnl and comparator
  testbenches stop with a time step too small (``doc/crossed_corners.rst``).
- The whole sign-off takes 417 CPU minutes against its budget of 180
  (``doc/signoff_cost.rst``).
