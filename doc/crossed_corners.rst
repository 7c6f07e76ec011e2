Crossed corners
===============

The four locked corners pair slow MOS with the lowest supply and fast MOS
with the highest, and they move the resistors with the MOS. The
specification allows any mix of -40 to 125 C, VDD 3.0 to 3.6 V and VDDL 1.08
to 1.32 V, and the kit's MOS, resistor and capacitor corners are independent
of each other. The crossed corners take those mixes that the locked four
leave out. Each block's shortest testbench is run once at every crossed
corner that can bear on it.

The crossed corners are held in ``crossed/crossed.toml``, outside
``signoff/``, so CI does not run them. The configuration copies the
library, the extracted ``string_dac``, the ``[spice]`` options and the
testbenches of ``signoff/regtap.toml``, and judges each figure against the
same limit as the project's row of that name.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - VDDL (V)
     - Temperature (C)
     - Resistors and capacitors
   * - slow_cold_vmax
     - ss
     - 3.6
     - 1.32
     - -40
     - wcs
   * - fast_hot_vmin
     - ff
     - 3.0
     - 1.08
     - 125
     - bcs
   * - sf_cold
     - sf
     - 3.6
     - 1.08
     - -40
     - typ
   * - sf_hot
     - sf
     - 3.6
     - 1.08
     - 125
     - typ
   * - fs_cold
     - fs
     - 3.0
     - 1.08
     - -40
     - typ
   * - fs_hot
     - fs
     - 3.0
     - 1.08
     - 125
     - typ
   * - fast_rwcs_cold
     - ff
     - 3.6
     - 1.32
     - -40
     - wcs
   * - fast_rwcs_hot
     - ff
     - 3.6
     - 1.32
     - 125
     - wcs
   * - slow_rbcs_cold
     - ss
     - 3.0
     - 1.08
     - -40
     - bcs

The first two keep the locked slow_cold and fast_hot corners and swap the
supplies. The skewed corners put slow NMOS against the highest VDD and the
lowest VDDL, where a level shifter's pull-down has the least margin over its
latch, and slow PMOS at the lowest VDD, where the pull-ups are slowest. The
last three cross the resistors with the MOS. Slow MOS with bcs resistors at
125 C is the locked slow_hot corner, so it is not repeated here.

Running them
------------

Run every testbench at its corners with::

   make crossed

The target builds the string layout and calls ``crossed/run.sh``, which runs
``signoff sim crossed/crossed.toml BENCH`` for each testbench, two ngspice
runs at a time, and leaves the logs in ``build/crossed/BENCH``. Set
``JOBS=1`` to use one core. It exits non-zero when any row is missed or not
measured. You can run one testbench at one corner with::

   signoff sim crossed/crossed.toml startup --corner slow_cold_vmax --samples 0

Every run is nominal, with no mismatch. Each row's ``corners`` list in the
configuration names the crossings that bear on it and gives the reason.

Where each testbench runs
-------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Crossed corners
     - Left out, and why
   * - bias
     - ``startup``
     - all nine
     -
   * - buffer loop
     - ``loop``
     - all nine
     - ``settle``: the phase margin stays within 0.5 degree of the locked
       corners' worst, so the step response does not move
   * - comparator
     - ``comparator``, ``offset``
     - the six MOS and supply corners
     - resistor crossings: its bias current comes from the bias block's
       rppd, and its resistor crossings are not run
   * - level shifter
     - ``shifter``
     - the six MOS and supply corners
     - resistor crossings: no resistor in the block
   * - supply monitor
     - ``monitor``
     - slow_cold_vmax, fast_hot_vmin and the three resistor crossings
     - sf and fs: the VDD and VREF comparators use matched pairs and one
       mirror type each, and the VDDL trip is an NMOS threshold against a
       PMOS-mirrored current, which ss and ff already bound
   * - string through the shifters
     - ``dnl``
     - the three resistor crossings
     - the supply and skew crossings: the tap switches have at least the gate
       drive and no more leakage than at the locked corners
   * - offset trim
     - ``trim``
     - slow_cold_vmax, fast_hot_vmin and the three resistor crossings
     - sf and fs: the trim step is a PMOS-mirrored unit current against the
       buffer's rhigh-degenerated pair, set by the MOS, resistor and supply
       corners together

Results
-------

Each figure comes from ``signoff sim crossed/crossed.toml BENCH -j 1``, the
command that ``crossed/run.sh`` issues, run one testbench at a time rather
than as one ``make crossed``. Every figure is from the schematic, except that
``dnl`` simulates the extracted ``string_dac`` layout with every other block
from its schematic. The ``trim`` runs used the testbench with 10 pF at its
VREF pin, and the ``dnl`` runs the one without it. The ``loop``, ``trim``
and ``dnl`` runs were made before the bias start-up switch described below.
The switch only adds a series device to the start-up pull-up, and the ``op``
testbench gives the same VOUT with and without it. The ``comparator`` and
``offset`` runs were repeated with the comparator's present output latch and
10 pF at each supply pin. Worst is the worst over the corners where the
testbench ran.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - Limit
     - Worst
     - Where
     - Result
   * - startup
     - ``start_us``
     - <= 10 us
     - 1.14 us (0.86 to 1.14)
     - fs_hot
     - met, after the bias mend below
   * - loop
     - ``phase_margin_deg``, 10 to 200 pF
     - >= 50 deg
     - 59.6 deg
     - fast_hot_vmin, 200 pF
     - met
   * - loop
     - ``phase_margin_deg``, VOUT 0.075 to 2.4 V
     - >= 50 deg
     - 57.5 deg
     - fast_hot_vmin, 200 pF, VOUT 0.075 V
     - met
   * - offset
     - ``offset_abs_mv``
     - <= 6 mV
     - 0.024 mV (0 to 0.024)
     - fast_hot_vmin
     - met at five corners; not run at fs_cold
   * - comparator
     - ``decision_ns``
     - <= 100 ns
     - 4.06 ns (1.80 to 4.06)
     - fs_hot
     - met at five corners; fs_cold stops (see below)
   * - comparator
     - ``noise_uv``
     - <= 200 uV
     - 98.3 uV (68.3 to 98.3)
     - fast_hot_vmin
     - met at five corners; fs_cold stops (see below)
   * - shifter
     - ``flips``, ``clamp_ok``
     - 1
     - 1
     - all six
     - met
   * - shifter
     - ``delay_ns``
     - <= 100 ns
     - 12.3 ns (7.0 to 12.3)
     - fs_hot
     - met
   * - dnl
     - ``boundary_dnl_lsb``
     - <= 0.5 LSB
     - 0.054 LSB (0.047 and 0.054)
     - fast_rwcs_hot
     - met at two corners, not measured at fast_rwcs_cold
   * - trim
     - ``trim_range_up_mv``
     - >= 30 mV
     - 27.6 mV (27.6 to 42.9)
     - slow_rbcs_cold
     - missed at slow_rbcs_cold
   * - trim
     - ``trim_range_down_mv``
     - >= 30 mV
     - 28.5 mV (28.5 to 44.2)
     - slow_rbcs_cold
     - missed at slow_rbcs_cold
   * - trim
     - ``trim_step_max_mv``
     - <= 1.5 mV
     - 1.402 mV (0.899 to 1.402)
     - fast_rwcs_hot
     - met
   * - trim
     - ``trim_half_min_mv``
     - >= 0 mV
     - 0.445 mV
     - slow_rbcs_cold
     - met
   * - monitor
     - ``rise_threshold_v``
     - 2.7 to 2.9 V
     - 2.844 to 2.856 V
     -
     - met
   * - monitor
     - ``fall_threshold_v``
     - 2.7 to 2.9 V
     - 2.752 to 2.763 V
     -
     - met
   * - monitor
     - ``clamp_threshold_v``
     - 0.6 to 0.95 V
     - 0.695 to 0.898 V
     - slow_rbcs_cold
     - met
   * - monitor
     - ``dip_drops``, ``vref_drops``
     - 1
     - 1
     - all five
     - met

For the buffer loop, the locked corners give 59.5 and 57.2 degrees (fast_hot,
200 pF) in a run of ``signoff sim signoff/regtap.toml loop`` made alongside,
so no crossing moves the loop. The lowest unity-gain frequency is 0.597 MHz
at slow_cold_vmax, against 0.588 MHz at slow_cold.

The VDDL trip of the supply monitor is 0.70 to 0.82 V at the locked corners
and reaches 0.89 V at slow_cold_vmax and 0.90 V at slow_rbcs_cold, because
the detector's bias current rises with VDD and with a lower rhigh. That
leaves 52 mV to the row's limit and 180 mV to the lowest VDDL, without
mismatch.

Failures
--------

Bias start-up stalled at slow_cold_vmax
   The ``startup`` testbench stopped with a time step too small within 1 ns
   of the EN edge (trouble on ``enh``, ``xbias.kick`` or the probe branch,
   depending on the run). At ss and -40 C it failed at VDD 3.1, 3.3, 3.45 and
   3.6 V and passed at 3.0, 3.2, 3.4 and 3.5 V, and a maximum step of 1 ns
   did not cure it. The start-up pull-up was two 0.5/50 PMOS with their
   gates on ENHB, so the EN edge formed the channel of two 25 um2 gates
   within a few nanoseconds and the quasi-static model put that charge on
   the kick node at once. A 0.5/4 PMOS on ENHB now switches the pull-up,
   and the long devices keep their gates at VSS. The pull-up current while
   enabled is unchanged. The testbench then passes at all eight of those
   supplies and at all nine crossed corners. A 0.5/0.4 switch was tried
   first and stopped the ``op`` testbench of ``signoff/regtap.toml`` at
   fast_hot, on its PWREN edge. The longer switch turns on more slowly, and
   with it that testbench (with 10 pF at its VREF pin) passes at all four
   locked corners. At the locked corners the start-up time moves from 0.88
   to 1.13 us to 0.92 to 1.17 us, against the 10 us row.

Comparator testbench stopped at fs_cold
   The ``comparator`` testbench stopped with a time step too small at 32.5 us,
   on a strobe edge, with the trouble on ``vdd``, which the testbench feeds
   through 10 ohm with no decoupling. The stop depends on the input ramp and
   the supply: with a 1.4 mV span it came at 20.0 us, with 1.6 and 1.7 mV
   and at VDD 3.1 V the run finished. In the stopped run the node between
   the series PMOS of one SR-latch NOR gate sat at 3.17 V, 0.17 V above VDD,
   because it floats while both devices are off and each strobe couples
   charge onto it. Three changes were simulated on copies and none cured
   every case: a long PMOS holding that node at VDD, 0.6 pF of MIM from VDD
   to VSS inside the block, and swapping the order of the series PMOS. The
   last one also loads qa and qb unequally with the latch state, and the
   comparator then kept its previous decision for inputs up to 1.5 mV, so it
   must not be used. With 10 pF at the testbench's VDD pin, as the
   ``monitor`` testbench has, the run finished at four ramp spans, both
   stopping ones included. The comparator is not mended. The ``comparator``
   and ``offset`` testbenches now have 10 pF at each supply pin, and the
   crossed run at fs_cold then gave a decision time of 1.61 ns and 73.3 uV
   of noise. The comparator's output latch was replaced afterwards, because
   the NOR pair's floating node stopped sign-off runs (``doc/failures.rst``).
   With the new latch the crossed run at fs_cold stops at 31.5 us with a
   time step too small on vdd. This case is open and listed in
   ``signoff/pending``.

DNL testbench stopped at fast_rwcs_cold
   The ``dnl`` transient stopped with a time step too small at 55 us, on
   ``vref_in``, the testbench's VREF node behind 10 ohm, after five of the 31
   boundaries. Its printed 5.36 LSB comes from the short record and is void.
   A second run with 10 pF at that pin stopped the same way at 65 us. Both
   stops fall on a boundary step (codes 191 to 192 and 223 to 224), where
   one select falls, the next rises and all five fine bits flip through the
   level shifters at ff, -40 C and 3.6 V. The cause is not found, and
   nothing is mended for it.

Trim range short at slow_rbcs_cold
   At ss, -40 C and 3.0 V with bcs resistors the trim moves VOUT 27.6 mV up
   and 28.5 mV down, against 30 mV each way, and its mean search step is
   0.89 mV against 1.13 to 1.15 mV at slow_cold_vmax, fast_hot_vmin and
   fast_rwcs_cold. The unit current comes from the rppd beta multiplier and
   goes as T/Rrppd, and the gain from the folded nodes to VOUT goes with the
   rhigh degeneration, so the step goes as T x Rrhigh/Rrppd. The bcs corner
   lowers rhigh by 25 % and rppd by 10 %, and -40 C lowers T by 22 % while it
   raises rhigh by 15 %, which together leave about 0.76 of the step at 27 C
   with typical resistors. The locked corners use bcs resistors only at
   125 C and wcs only at -40 C, so none of them shows it. At fast_rwcs_hot
   the same ratio raises the step to 1.40 mV, 0.1 mV under its limit. The
   trim DAC and the buffer are not among the files mended here.

Not run
-------

The ``settle`` testbench was not run, because no crossing lowers the phase
margin or the unity-gain frequency below the locked corners. No crossing was
run with mismatch. The sf and fs corners were not run on the ``monitor``,
``dnl`` and ``trim`` testbenches, for the reasons in the table above.
Slow MOS with bcs resistors at 125 C is the locked slow_hot corner, which CI
runs. The ``make crossed`` target was run for ``shifter`` alone, and the
other testbenches were run with the same command one by one.
