Error and noise model
=====================

The model in ``model/`` computes VOUT of every code of regtap from the
coarse string divided by the loaded fine string, the tap switches, the
leakage of the switches that are off, and the buffer with its feedback. The
command bench ``model`` measures each of these inputs with small ngspice
decks at the corner that it runs, on the same netlist and header as every
other bench. It then holds the codes of the model's largest boundaries on the
whole channel at that corner, so that the model is compared with the
transistors.

The model uses the Python standard library only, so you can run it and its
tests in a plain virtual environment.

Loaded segment
--------------

Code 32k + j selects coarse segment k and fine tap j. Unit k (Ru_k) lies
between taps k and k + 1, and its two on switches (Rsw_L at tap k, Rsw_H at
tap k + 1) put the fine string (Rfine, the sum of the 32 fine units Rf_m)
across it. With the other units in series, the string current and the DAC
voltage are

.. code-block:: text

   Rload   = Rsw_L + Rfine + Rsw_H
   Rseg    = Ru_k Rload / (Ru_k + Rload)
   I       = VREF / (sum(Ru) - Ru_k + Rseg)
   Ifine   = I Rseg / Rload
   V(32k + j) = I sum(Ru_0 .. Ru_k-1) + Ifine (Rsw_L + sum(Rf_0 .. Rf_j-1))

Code 32k - 1 lies one fine unit and Rsw_H below tap k, and code 32k lies
Rsw_L above it. With equal units the boundary step is
I Ru (Ru + Rf + 2 Rsw) / (Ru + Rfine + 2 Rsw) and the fine step is
I Ru Rf / (Ru + Rfine + 2 Rsw), so the boundary step is the loaded fine step
times 1 + 32 (Ru + 2 Rsw) / Rfine. The dnl deck measures against the mean
step from code 31 to 1023. Both codes lie at fine tap 31 of a loaded
segment, so that step is the unloaded unit over 32, and the boundary DNL
becomes

.. code-block:: text

   DNL = 31 (Ru + 2 Rsw) / (Rfine + Ru + 2 Rsw)

which is close to 32 (Ru + 2 Rsw) / Rfine. It is largest where Rsw is
largest, at the top taps, because the NMOS switch resistance rises with the
tap voltage.

Leakage and the buffer
----------------------

Each of the 62 off tap switches joins a tap to FL or FH. It takes a current
out of its upper node and returns to the lower node what does not leave
through its body to VSS. The model solves the string with these currents
alone, by nodal analysis with taps 0 and 32 held, and adds the result to
every code. At code 31 FL sits at VSS and every off FL switch leaks at
Vgs = 0, so boundary 1 moves most. This term matters at fast_hot.

VOUT is the buffer's measured transfer at the DAC voltage, so its offset,
gain and any bend near the rails are in every code. DNL and INL are taken at
VOUT.

Mismatch and INL
----------------

Each draw scales every coarse and fine unit by 1 + sigma N(0, 1), with the
unit sigmas measured at the corner. The INL of a draw is the worst absolute INL over
codes 32 to 1023 against the line through codes 32 and 1023. The figure is
the 99.7th percentile (nearest rank) of 1000 draws from a fixed seed. The
leakage shift of the nominal string is added to every draw.

Noise
-----

The output noise at code 528 is

.. code-block:: text

   vout_noise = 2 sqrt(4 k T (Rth + 5 Rtree) (100 kHz - 10 Hz) + vn_buffer^2)

where Rth is the Thevenin resistance of the string at the selected fine tap,
Rtree is one on tree switch at that voltage and vn_buffer is the buffer's
input-referred noise from ``.noise``. It is an estimate beside
``noise.vout_noise_uv``, which simulates the whole channel.

Transistor comparison
---------------------

The agreement row compares the model's worst boundary DNL with the
transistors' worst. Where the model holds, the transistors' worst is one of
the boundaries that the model puts highest, so the bench need not hold all
63 codes of the dnl bench. Before the transistor run it ranks the model's 31
boundaries by abs(DNL) and keeps the six largest. Boundary 1 is added when it
is not among them, because leakage of the off FL switches moves it most at
fast_hot, and a leakage error in the model would show there first. Note that
a boundary which the model ranks low is not held, so a transistor worst
there would not show in this row. The dnl bench's own row holds all 31
boundaries at every corner.

The deck ``held.sp`` then holds code 31, both codes of every chosen boundary
(32k - 1 and 32k) and code 1023 in ascending order, so that every code is
reached from below as in the dnl bench. With the six top boundaries and
boundary 1 this is 15 codes and 14 code changes, against 62 in the dnl bench.
The channel is that of the dnl bench: ``spice/regtap.spice`` with the cells
of ``$SIGNOFF_NETLIST`` (the extracted string), the select and fine inputs
driven at VDDL through 1 kohm with 5 ns edges and passed through the level
shifters, the static controls of ``benches/static.inc``, VREF through 10 ohm
with 10 pF at the pin, and KLU. Codes 31 and 1023 give the LSB as the dnl
bench takes it, (V(1023) - V(31)) / 992, so the held deck measures a
boundary's DNL as the dnl bench does.

Each code is held for 10 us, twice the dnl bench's hold, and VOUT is read
50 ns before the end of the hold. After a 31-code step VOUT still creeps by
about 0.003 LSB at 5 us, which would read as a boundary DNL that is too
large by about as much. ``meas`` keeps only seven digits, about 0.0004 LSB at
full scale, so the deck reads VOUT less the code's nominal value and adds it
back. VOUT is also read 1 us earlier, and ``transistor_settling_lsb`` gives
the largest change between the two reads.

Nearly all of the transient's time lies in the first 15 ns after each code
change, so the cost of the deck follows the number of code changes and
hardly the length of the holds.

Block runs
----------

Each run is one ngspice deck in the bench's run folder, built from
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The devices are copied from the
``string_dac`` subcircuit of the netlist with their parameters, so the model
follows the drawn string.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it measures
   * - ``units.sp``
     - every coarse unit between its own tap voltages, every fine unit in segment 16
   * - ``mismatch.sp``
     - 500 copies each of the coarse and the fine unit with the corner's
       ``res_*_mismatch`` section, for the unit sigmas
   * - ``switches.sp``
     - tap and tree switches on at each tap voltage with 0.1 mV across them,
       gates driven by the select level shifters, and one off tap switch
       between every pair of taps
   * - ``buffer.sp``
     - buffer, feedback, bias and trim DAC at trim code 64: ``.noise`` at code
       528 and the DC transfer at codes 32k and 32k - 1
   * - ``held.sp``
     - the whole channel holding codes 31 and 1023 and both codes of every
       compared boundary, 10 us each

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``dnl_agreement_lsb``
     - abs(model worst boundary DNL) against ``transistor_dnl_lsb``, the
       transistors' worst over the compared boundaries
     - 0.1 LSB
   * - ``inl_lsb``
     - worst abs(INL), 99.7th percentile of the draws
     - 1 LSB (stretch)
   * - ``model_dnl_lsb``, ``model_worst_boundary``
     - worst boundary DNL of the nominal model and its boundary
     -
   * - ``transistor_dnl_lsb``, ``transistor_worst_boundary``
     - worst abs(DNL) of the held deck over the compared boundaries, and its
       boundary
     -
   * - ``model_dnl_bK``, ``transistor_dnl_bK``
     - DNL of each compared boundary K from the model and from the held deck
     -
   * - ``transistor_settling_lsb``
     - largest change of a held code's VOUT over the last 1 us of its hold
     -
   * - ``inl_nominal_lsb``, ``inl_nominal_code``
     - worst abs(INL) of the nominal model and its code
     -
   * - ``leakage_dnl_lsb``
     - largest change of a boundary DNL from leakage
     -
   * - ``ru_ohm``, ``rf_ohm``, ``ru_sigma_pct``, ``rf_sigma_pct``
     - mean unit values and unit sigmas
     -
   * - ``rsw_tap0_ohm``, ``rsw_tap32_ohm``, ``gate_on_v``
     - tap switch resistance at the bottom and top tap, and the select gate level
     -
   * - ``ioff_na``
     - largest off-switch current between two taps
     -
   * - ``offset_mv``
     - buffer input offset at code 512
     -
   * - ``source_kohm``, ``string_noise_uv``, ``buffer_noise_uv``, ``vout_noise_uv``
     - source resistance at code 528, and the noise at VOUT from the string,
       the buffer and both
     -

The figures below come from two runs of the bench,
``signoff sim signoff/regtap.toml model`` at typical and at fast_hot, with
every block from its schematic and the extracted string, made before the
power-down paths were added to the blocks. On the present netlists a run at
fast_hot gave the same boundaries and 0.00008 LSB of agreement. The model columns
come from the model, the held-deck columns from the transistors. At both
corners the six largest boundaries of the model were 26 to 31, and boundary
1 was added to them.

.. list-table::
   :header-rows: 1

   * - Boundary
     - typical, model
     - typical, held deck
     - fast_hot, model
     - fast_hot, held deck
   * - 1
     - 0.0347
     - 0.0349
     - 0.0603
     - 0.0623
   * - 26
     - 0.0386
     - 0.0386
     - 0.0642
     - 0.0643
   * - 27
     - 0.0389
     - 0.0388
     - 0.0646
     - 0.0647
   * - 28
     - 0.0392
     - 0.0391
     - 0.0651
     - 0.0652
   * - 29
     - 0.0395
     - 0.0394
     - 0.0656
     - 0.0657
   * - 30
     - 0.0398
     - 0.0398
     - 0.0661
     - 0.0662
   * - 31
     - 0.0402
     - 0.0402
     - 0.0666
     - 0.0667

The worst boundary is 31 from the model and from the transistors at both
corners, and ``dnl_agreement_lsb`` is 0.00004 LSB at typical and 0.00008 LSB
at fast_hot. Boundary 1 differs most, by 0.0020 LSB at fast_hot.
``transistor_settling_lsb`` was 0.0001 LSB at typical and 0.000005 LSB at
fast_hot. In the typical run the INL figure is 0.848 LSB with unit sigmas of
0.277 % (rppd) and 1.04 % (rhigh), and the noise estimate is 72.56 uV, where
``.noise`` of the whole channel gave 72.56 uV in the noise bench of the
release run.

The dnl bench reads higher than the held deck. In the release run it gave
0.0444 LSB at boundary 29 at typical. On the netlists of the typical run
above, which carry changes made after the release, it gave 0.0422 LSB at
boundary 29 and 0.0418 LSB at boundary 31. A first version of the held deck
on the same netlists held each code for 5 us and read VOUT with ``meas``
directly, and it gave exactly the dnl bench's figures at boundaries 1 and 27
to 31. Code 831 was held for 10 us in that run, and its boundary 26 came out
0.0017 LSB below the dnl bench's and within 0.0002 LSB of the present deck.
In the dnl bench code 32k - 1 follows a 31-code step and is still creeping
at the end of its 5 us hold, so its boundary DNL at 27 to 31 reads 0.0014 to
0.0028 LSB high at typical.

Running it
----------

Run the bench at one corner with::

   signoff sim signoff/regtap.toml model --corner typical

The block runs and the model take about 15 s and the held deck nearly all of
the rest. The typical run above took 144 CPU seconds, 124 s of them in the
held deck, and the fast_hot run 125 s with 108 s in the held deck. In the
typical run about a quarter of the held deck's time went to its operating
point, which needed gmin stepping. The bench exits non-zero when a deck
fails or a value is missing from its output.

The tests in ``tests/test_model.py`` check the equations, the choice of the
compared boundaries, the held deck's code steps and the reading of its
output on inputs with known answers. They need no simulator, except the
planted-fault test below.

Planted fault
-------------

``tests/faults/select_shifter_on_vddl.patch`` draws the output inverter of
``level_shifter_single`` on VDDL. The selected tap switches then get only
VDDL on their gates and barely conduct at the upper taps. In
``signoff/regtap.toml`` the fault is aimed at the ``shifter_flip`` row of the
``shifter_corner`` bench, and in the release run, where it was aimed at the
dnl row, that row failed at every corner. Its model test runs the switch
deck on the clean and the patched shifter at typical, with textbook units in
place of the unit block, and checks that the model's worst boundary DNL
moves past 0.5 LSB. With the test's decks at typical the model gave
0.040 LSB at boundary 31 with the clean shifter and 34.7 LSB at boundary 24
with the patched one (model, with the switch deck on the schematic string
and shifters). A slip in ``spice/string_dac.spice`` itself would not reach the
channel benches, which simulate the extracted string.
