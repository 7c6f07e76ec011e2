Error and noise model
=====================

The model in ``model/`` computes VOUT of every code of regtap from the
coarse string divided by the loaded fine string, the tap switches, the
leakage of the switches that are off, and the buffer with its feedback. The
command bench ``model`` measures each of these inputs with small ngspice
decks at the corner that it runs, on the same netlist and header as every
other bench. It then runs the transistor dnl deck at that corner, so that
the model is compared with the transistors.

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
   * - ``dnl.sp``
     - the transistor dnl deck, read from ``benches/dnl.sp`` at run time

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``dnl_agreement_lsb``
     - abs(model worst boundary DNL) against ``transistor_dnl_lsb``
     - 0.1 LSB
   * - ``inl_lsb``
     - worst abs(INL), 99.7th percentile of the draws
     - 1 LSB (stretch)
   * - ``model_dnl_lsb``, ``model_worst_boundary``
     - worst boundary DNL of the nominal model and its boundary
     -
   * - ``transistor_dnl_lsb``, ``transistor_worst_boundary``
     - the same from the transistor deck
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

At typical the model gives a worst boundary DNL of 0.0402 LSB at boundary
31, against 0.0444 LSB at boundary 29 from the transistor deck, so the two
agree within 0.0042 LSB. The INL figure is 0.848 LSB with unit sigmas of
0.277 % (rppd) and 1.04 % (rhigh), and the noise estimate is 72.56 uV, where
``.noise`` of the whole channel gives 72.56 uV.

Running it
----------

Run the bench at one corner with::

   signoff sim signoff/regtap.toml model --corner typical

The block runs take seconds, and the transistor dnl deck takes nearly all of
the time. The bench exits non-zero when a deck fails or a value is missing
from its output. The tests in ``tests/test_model.py`` check the equations on
strings with known answers and need no simulator, except the planted-fault
test below.

Planted fault
-------------

``tests/faults/select_shifter_on_vddl.patch`` draws the output inverter of
``level_shifter_single`` on VDDL. The selected tap switches then get only
VDDL on their gates and barely conduct at the upper taps, and the dnl row
fails at every corner. Its test runs the switch deck on the clean and the
patched shifter at typical and checks that the model's worst boundary DNL
moves past 0.5 LSB. A slip in ``spice/string_dac.spice`` itself would not
reach the channel benches, which simulate the extracted string.
