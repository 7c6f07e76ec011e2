regtap datasheet
================

regtap is a 10-bit set-point DAC that gives a regulator its reference, built
in IHP SG13G2. It divides a 1.2 V reference with a segmented resistor string
and drives VOUT from 0 to 2.4 V through a gain-of-2 buffer, so one LSB is
2.344 mV at VOUT. At power-up it trims its own midscale offset with two SAR
searches whose comparator inputs are swapped, so the comparator's own offset
cancels. The analog channel runs from VDD (3.0 to 3.6 V) and the calibration
logic from VDDL (1.08 to 1.32 V). Every figure below comes from the release
run of 2026-12-21 at the four corners of the table in
`Electrical characteristics`_, from -40 to 125 C, unless it names another
run.

Features:

- 5-bit rppd coarse string with one-hot NMOS tap-switch pairs, 5-bit rhigh
  fine string read through an NMOS tree, boundary DNL of 0.089 LSB at worst.
- Class-AB buffer with at least 57 degrees of phase margin from 10 to
  200 pF.
- 7-bit offset-trim current DAC (6-bit search plus a half step), calibrated
  46.5 us after enable at a 1 MHz clock.
- Supply monitor that drops SUPOK when VDD, VDDL or VREF is low, which resets
  the logic, and clamps every level shifter while VDDL is low.
- Output pulled to VSS while powered down, and at most 1.234 V from PWREN
  rising to ready in the calibration and channel runs.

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

regtap comes as two parts, the analog channel (``spice/regtap.spice``) and
its calibration logic (``rtl/regtap_ctrl.sv``), which you wire together as
the README's Integrating section shows. The nets between them (SEL, FINE,
TRIM, SWAP, CMPCLK, CMPEN, PWREN, CMPOUT, SUPOK) are at VDDL levels and go
nowhere else. You connect the pins below.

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
     - 1.2 V reference, loaded by the coarse string (37.5 uA at typical in
       the vddl_absent run)
   * - VOUT
     - output
     - code x 2.344 mV, 10 to 200 pF load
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
     - calibrated, VOUT follows code
   * - cal_sat
     - output
     - a search ended at either end of the trim range

Operation
---------

Power-up
   The channel and calibration benches start with VDD, VDDL and VREF up
   and raise en at 1 us, and their figures come from that sequence. The
   logic stays in reset while en or SUPOK is low. SUPOK rises after a delay
   once VDD has passed its rising threshold (2.843 to 2.856 V), VDDL has
   passed its threshold (0.753 to 0.862 V) and VREF is present. In the
   vdd_after_en runs it rose 3.78 us (typical) and 5.85 us (slow_cold)
   after VDD reached 90 %. The reset is released through two flops, and
   then PWREN starts the bias, buffer and comparator. The other orders that
   have been simulated, and the ones still open, are in `Power sequencing`_.

Calibration
   Reset parks the string at code 0. At the first edge after the reset is
   released the logic loads code 512 (VOUT = 1.2 V) and waits 16 cycles while the
   bias starts and VOUT settles, at most 1.234 V over the 32 calibration
   samples. Search A (swap low) and search B (swap high) each find a 6-bit
   trim code in 12 cycles, one bit every two cycles. The logic then loads
   A + B + 1 in half steps, which puts VOUT in the middle of the interval
   that holds the crossing, so the comparator's offset cancels. Over the 32
   samples the midscale error was at most 0.370 LSB after calibration,
   against -3.00 to 1.38 LSB before it. ready rises 4 cycles after the
   average. cal_sat rises with it if either search ended at code 0 or 63,
   which means the offset lies outside the trim range, and then the
   midscale error is not bounded by its 3 LSB limit.

Code updates
   Once ready is high, code is registered on every clock edge. Every output
   of the logic that reaches a level shifter comes straight from a flop,
   the coarse one-hot select included. A step from code 480 to 544 and back
   settles to 0.5 LSB within 1.21 us with 50 pF (settle, slow_cold).

Power-down
   Pull en low. The logic resets at once, PWREN falls, the bias, buffer and
   comparator are switched off, and an NMOS of about 1 kohm pulls VOUT to
   VSS. A 0.3/2 NMOS holds the DAC node at VSS, so the string's output has a
   DC path even with no tap selected, as while VDDL is down; with VDDL up
   the reset selects code 0, whose tap is VSS, so this pull draws nothing
   from VREF. That resistance is its sizing, and no run measures the time it takes
   to empty a given load on the present buffer. Every node of the channel
   has a DC path while PWREN is low, so the operating point of a regulator
   that contains regtap in shutdown converges with no help, and VOUT sits at
   0.0022 mV there (op bench at fast_hot, schematic with the extracted
   string). The coarse string keeps
   drawing its current from VREF (37.5 uA at typical and 40.9 uA at
   fast_hot in the vddl_absent runs). In the logic bench a fall of SUPOK
   resets the logic as en does, and calibration starts again when it rises.

Power sequencing
----------------

The supply monitor holds SUPOK low, and CLAMP holds every level shifter
output low, while VDDL is below its threshold. The runs of ``make sequence``
(``doc/sequencing.rst``) bring the supplies and en up in other orders, on
the schematic blocks with the extracted string and the logic in d_cosim.
The runs below passed on the present buffer, which holds its output off
until its bias has settled. The whole-channel runs at typical still had the
comparator's earlier output latch.

.. list-table::
   :header-rows: 1
   :widths: 18 42 22 18

   * - Run
     - Sequence
     - Corner and load
     - Highest VOUT
   * - vdd_after_en
     - en and VDDL up, VDD rising from 2 us
     - typical and slow_cold, 50 pF
     - 1.218 V
   * - vddl_after_vdd
     - VDD rising from 1 us, VDDL from 8 us; at most one select high
     - typical, 50 pF
     - 1.218 V
   * - en_pulse_cal
     - en low for 1 us during search A
     - typical, 50 pF
     - 1.218 V
   * - en_pulse_ready
     - en low for 0.5 us after ready, but before VOUT had left VSS
     - slow_cold, 200 pF
     - 1.221 V

VDDL absent (vddl_absent, typical and fast_hot, no select high), VREF after
VDD (vref_after_vdd, typical) and calibration at the VDD-good threshold
(low_vdd_cal, slow_cold) passed before the output hold was added, and they
have not been repeated since.

These cases are still open: the operating points of en_pulse_ready and
op_vddl_absent at typical, which do not converge, the VDDL dip (vddl_dip),
which stops in the monitor, buffer_restart at slow_cold with 200 pF, which
stops at the en edge, en pulsed after VOUT has reached full scale, and the
slow VDD ramp (vdd_ramp_slow), low_vdd_cal and the 10 and 200 pF start-up
loads on the present buffer.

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

The Typ column is the typical corner without mismatch, and where a row
has several loads or levels it gives their range at typical. The Source
column says what was simulated: the schematic blocks with the extracted
string (C only) for the channel benches, the schematic for benches without
the string, and the model for the model's rows. The logic rows come from
the RTL in Icarus and from the routed layout of the logic in OpenROAD.

The tracking error over codes 32, 528 and 1000 is listed twice. The first
row is held at typical alone, so its Min, Typ and Max are all the typical
value of 0.419 LSB. The second is held at every corner, and its least value
over the corners is 0.402 LSB.

.. include:: electrical.rst

Supply current
--------------

The channel draws 165.9 uA from VDD, VDDL and VREF together at typical with
code 1023 and the comparator off (row supply_current). The coarse string
draws its part from VREF also while the channel is powered down (37.5 uA at
typical in the vddl_absent run). The logic is not in that figure, because
it runs as RTL in the benches. The routed flow reports 8.67 uW at 1 MHz at
the fast corner (1.32 V, -40 C), about 6.6 uA from VDDL there, and
5.96 uW at the slow corner (1.08 V, 125 C). It gives no typical figure.

Supply rejection
----------------

The buffer returns 3.0 pF of its Miller capacitance to the folded node
trimn, whose sink is referred to VSS, and only 0.1 pF to pb, which follows
VDD. The bias block cascodes its core and its output sinks, so its currents
do not follow VDD, and the fine level shifters that drive the tree's gates
run from vtree, VDD through 2 Mohm with 10 pF and a diode that holds vtree
within a threshold of VDD. At code 528 with 50 pF the rejection from VDD is
67.1 dB at 1 kHz and 43.8 dB at 100 kHz at its worst corner (slow_cold),
and 100 mV peak to peak of 100 kHz on VDD leaves 0.65 mV peak to peak on
VOUT there (op bench in the CI run of 5ad0390, schematic blocks with the
extracted string). VDDL reaches VOUT only through the shifters, whose
outputs swing to the VDD rails, and the rejection from it is above 180 dB.

.. image:: plots/rejection.png

Logic
-----

regtap_ctrl is synthesised, placed and routed by the stock
OpenROAD-flow-scripts on sg13g2_stdcell (``flow/run.sh``, ``doc/flow.rst``).
The flow bench of the release run gives the figures below, from the routed
layout.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Standard cells (fill excluded)
     - 518
   * - Cell area
     - 8072 um2
   * - Power at 1 MHz, fast corner, 1.32 V and -40 C (OpenSTA default activity)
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
test from an all-unknown start checks that no output is left unknown. Both
run on the RTL in Icarus, and the logic bench of the release run had no
failed check and no unknown output.

Model
-----

The model in ``model/`` computes every code's VOUT from unit resistances,
switch resistance and leakage, buffer offset and noise that its bench takes
from block simulations at the same corner, and compares its worst boundary
DNL with its own transistor run (``doc/model.rst``). It gives the INL over
mismatch draws, which is too long a record for the transistor benches.

Curves
------

The curves are drawn by ``scripts/plots.py`` (``make plots``) from the CI
run of 5ad0390, the same run as the table. The rejection curve comes from
``signoff sim signoff/regtap.toml op`` at the four corners on the same
netlists, since the op bench writes its curve only since then.

.. figure:: plots/dnl.png

   Boundary DNL at VOUT at the corner where it is worst (dnl bench,
   schematic blocks with the extracted string).

.. figure:: plots/inl.png

   Worst INL over codes 32 to 1023 in each of the model's mismatch draws at
   fast_hot, where it is worst (model).

.. figure:: plots/calibration.png

   VOUT and the trim code from en rising, through both searches, to codes
   1000, 32 and 528, at typical with the logic in the loop (channel bench,
   schematic blocks with the extracted string).

.. figure:: plots/step.png

   Code 480 to 544 and back into 50 pF at slow_cold, where settling is
   slowest (settle bench, schematic blocks with the extracted string).

.. figure:: plots/loop.png

   Buffer loop gain and phase with 10, 50 and 200 pF at fast_hot, the
   corner with the least phase margin (loop bench, schematic).

.. figure:: plots/noise.png

   Output noise density at code 528 at slow_cold, where the noise is highest
   (noise bench, schematic blocks with the extracted string).

.. figure:: plots/string_dac_layout.png

   The drawn string core, 178.75 x 73.10 um, from ``make layout``.

Known limits
------------

Every row of the specification is met in the CI run of commit 5ad0390,
which ends in ``SIGNOFF PASS`` on both configurations.
The items below are still open and are listed in ``signoff/pending``, which
CI prints after every run.

- The power-sequencing cases named as open in `Power sequencing`_.
- The trim DAC drew about 6.7 uA at typical in the first cut, against its
  5 uA share of the supply budget, and its reference branch has not changed
  since. The supply row is met at 165.9 uA.
- At ss MOS with bcs resistors, -40 C and VDD 3.0 V, a crossed corner that
  the sign-off does not run, the trim range is 27.6 mV up and 28.5 mV down
  against 30 mV. At two other crossed corners the dnl and comparator
  testbenches stop with a time step too small (``doc/crossed_corners.rst``).
- The whole sign-off took 272.0 CPU minutes in the CI run of commit
  5ad0390, against its budget of 180, and 171.6 in the CI run of 0b07410 on
  an idle machine with the same testbenches but for comment lines and one
  fault (``doc/signoff_cost.rst``).
- The headroom of the buffer's signal path is not yet held by a row. At
  fast_hot and code 32 the PMOS cascode had 8 mV of Vds - Vdsat in a scratch
  run before the supply-rejection changes (``doc/failures.rst``).
- A few operating points of the channel's own benches converge only
  through ngspice's transient fallback under KLU (``op_fallback``). The op
  bench finds both operating points at every corner with the fallback off.
- The comparator rows are taken with an ideal 5 uA bias sink. With the bias
  block's own current the preamp's input pair leaves saturation at slow_hot
  and the input-noise row fails there, while the calibration's midscale row
  still holds.
- The table in `Electrical characteristics`_, the curves and the
  supply-rejection section come from the CI run of 5ad0390 (see `Curves`_
  for the rejection curve). The prose figures of the other sections are the
  release run's, except where another run is named.
