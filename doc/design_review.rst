Design review
=============

The plan was reviewed before design work began, and a second review of the
plan followed. The first cut was then reviewed, and so was the plan revised
after it. Each failing case found is listed here with its severity, the fix
and the test or run that covers it. A case marked open is still listed in
``signoff/pending``. Figures come from the sign-off run named in the README
(schematic blocks with the extracted string) unless another run is named.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The first SAR strobe came 9 us after power-up, while VOUT was still
       slewing at slow_cold, so a sample needing downward trim ended 2.6 LSB off.
     - high
     - The logic waits 16 cycles after reset release. The buffer slews at
       2.27 V/us at slow_cold and faster elsewhere (settle bench in the CI
       run, schematic). All 8 calibration samples at slow_cold end within
       0.47 LSB.
       Done.
     - calibration bench at slow_cold with 8 samples; ``settle.slew_v_per_us``
   * - R2
     - The trim step Iunit/gm1 moved 1.7x to 2.9x over corners, and at slow_cold
       the range fell below the offsets to be trimmed.
     - medium
     - rhigh source resistors on the buffer's input pair track the rppd bias
       resistor. The trim bench on the whole channel gives a search step of
       1.07 to 1.18 mV, a range of at least +33.1/-34.1 mV and a smallest
       half step of 0.52 mV at the carries over the four corners, the top
       half step from 126 to 127 included, so the trim no longer steps back
       at its top. At the crossed
       corner of slow MOS, bcs resistors and -40 C the range is
       +27.6/-28.5 mV, which is open.
     - own rows ``trim_range_up``, ``trim_range_down``, ``trim_step`` and
       ``trim_monotonic``; ``doc/crossed_corners.rst``
   * - R3
     - Calibration counted cycles from EN alone, so a late or slow VDD left a
       trim code read from a dead comparator, with ready asserted.
     - high
     - The supply monitor gives SUPOK, and the logic is reset while EN or
       SUPOK is low and released through two flops. Done.
     - ``tests/test_cosim.py`` checks the release timing; ``make sequence``
       (VDD after EN, EN pulsed during calibration, both pass); the 100 us
       ramp on the present buffer is open; the logic bench drops en and
       supply_ok in every state (row ``logic_bench``)
   * - R4
     - With VDD up and VDDL absent the level shifters start at random and two
       taps can be joined, drawing about 1.4 mA from VREF.
     - medium
     - The supply monitor drives CLAMP while VDDL is low, and CLAMP forces every
       level-shifter output low. Done.
     - ``benches/monitor.sp``; ``make sequence``, VDDL absent with VDD up
       (37.5 uA from VREF at typical, no select high, VOUT 1.8 mV)
   * - R5
     - Leakage of the 31 off FL switches moves boundary 1 by about 0.08 LSB at
       fast_hot, and a model without leakage would miss it.
     - medium
     - Budget of 0.10 LSB for leakage at boundary 1, tap switches sized for
       Ioff of 7 nA or less. The worst boundary at fast_hot is 0.068 LSB in
       the dnl bench through the level shifters, within the budget. The
       model takes the off-switch leakage from a block run at each corner.
     - dnl bench at fast_hot prints ``dnl_b1``; row ``model_agreement``
   * - R6
     - A 20 us VDD ramp against a 10 us start-up row fails whatever the design.
     - medium
     - The start-up bench ramps VDD in 2 us and times the case from VDD
       crossing 90 %. The bias starts within 1.12 us at every corner
       (schematic). Done. The 100 us ramp of ``make sequence`` started the
       bias 0.66 us after PWREN at slow_cold, before the buffer's output hold;
       it is open on the present buffer.
     - startup bench
   * - R7
     - With 0.33 % coarse unit sigma the INL at the 99.7th percentile is about
       1.07 LSB.
     - low
     - Coarse rppd units of at least 3 um by 11.3 um. Done in the string. The
       model's block run measures a unit sigma of 0.277 %.
     - stretch row ``inl`` (model)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With EN tied high and VDDL rising after VDD, or dipping to 0.4 V and
       back, SUPOK and EN rise together with VDDL and the logic is never reset.
     - high
     - SUPOK is held low while VDDL is below its threshold, and is released
       2.8 to 7.1 us after VDDL is good. A dip to 0.4 V drops SUPOK, so the
       logic restarts calibration.
     - ``benches/monitor.sp`` (VDDL late, VDDL dip); ``make sequence``,
       VDDL after VDD with randomised flops (passes, one select at most);
       the VDDL dip with randomised flops stops on the monitor and is open
   * - S2
     - The level shifters were sized at VDD 3.0 V, but their worst case is
       VDD 3.6 V with VDDL 1.08 V at -40 C, slow NMOS and fast PMOS.
     - medium
     - The latch PMOS are 0.3/4 against 2/0.45 NMOS inputs. At that condition
       the shifter flips in 7.2 ns, and with VDDL down to 0.8 V.
     - own row ``shifter_worst`` (``benches/shifter_corner.py``)
   * - S3
     - On a slow VDD ramp a calibration made near 2.2 V keeps a trim code that
       is wrong at full supply.
     - medium
     - VDD good compares divided VDD with VREF. It rises at 2.84 to 2.86 V and
       falls at 2.75 to 2.76 V over the corners (monitor bench, schematic), and
       SUPOK also waits for VREF.
     - ``benches/monitor.sp`` prints the thresholds; ``make sequence``
       calibrated at 2.88 V (-0.24 LSB) and raised VDD to 3.6 V (-0.25 LSB)
       at slow_cold, before the buffer's output hold

Review of the first cut
-----------------------

The first cut was read as netlists and benches, and some of its runs were
repeated. Each failing case is listed with its fix and the run that covers
it. Figures are from the sign-off run named in the README, with schematic
blocks and the extracted string, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The sign-off took 428 CPU minutes, so it could not finish on a
       2-core machine within CI's time.
     - high
     - Fewer idle devices (one CLAMP inverter for every shifter, no
       complementary output where it is unused, one device for each trim
       bit), decks that start from the operating point, the searches of the
       calibration bench run in its control block on the transistor channel,
       and xtrtol=7 in the channel bench with the logic in d_cosim.
       ``doc/signoff_cost.rst`` gives the cost of each bench.
     - CPU minutes printed by ``.ci/run`` and recorded in
       ``doc/signoff_cost.rst``
   * - C2
     - Both searches end half a step low, and the 6-bit average landed on
       the lower end of the crossing's interval, so every sample at
       slow_cold ended below 1.2 V.
     - medium
     - A seventh trim bit of half a step, loaded only by the average
       A + B + 1 in half steps. The searches drive trim[6:1] with trim[0]
       low.
     - calibration bench prints ``error_signed_lsb``; row ``logic_bench``
       checks the average against known answers
   * - C3
     - The operating point of the whole channel did not converge, so every
       channel bench ramped VDD from zero under uic.
     - medium
     - KLU gave up on a singular matrix, and the powered-down channel had
       floating nodes. Every node now has a DC path with PWREN low (B2), and
       the comparator's output latch is cleared while it is disabled. Every
       whole-channel bench starts from its operating point.
     - own rows ``op_agreement`` and ``op_powered_down``
       (``benches/op.sp``)
   * - C4
     - The dnl and noise benches drove the tap, tree and trim gates from
       behavioural sources, which stood in for the level shifters.
     - medium
     - Both benches drive the shifters' inputs at VDDL through 1 kohm and
       keep the whole channel in the path. The dnl bench holds each code in a
       transient, because DC sweeps through the shifters fell back to gmin
       stepping at every point.
     - dnl and noise rows
   * - C5
     - The loop gain was taken only with VOUT at 2.4 V.
     - low
     - The loop bench also runs with VOUT at 0.075 and 1.2 V, at 10 and
       200 pF.
     - own row ``phase_margin_levels``
   * - C6
     - The coarse decode was combinational on the code register and could
       pulse a third segment for a gate delay.
     - low
     - sel and fine are registers loaded from the code in the run state.
     - row ``logic_bench`` checks one-hot after every clock edge
   * - C7
     - VOUT overshot to 2.80 V for about 0.8 us when PWREN rose at
       slow_cold.
     - high
     - The tail is mirrored from a copy of nbias, so it cannot conduct
       before the folded-cascode sinks, and an NMOS of about 1 kohm pulls
       VOUT to VSS while PWREN is low.
     - own rows ``calibration_overshoot`` (every sample) and
       ``channel_overshoot``; the sequencing runs print it too

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The first fix for C2, (A + B + 2) >> 1, wraps to 0 when A = B = 63
       and only moves the bias for even A + B.
     - high
     - The half-step seventh bit with A + B + 1, whose sum runs from 1 to
       127.
     - row ``logic_bench``, cases at both saturated ends, with A = B and
       with A + B odd
   * - P2
     - With PWREN low VOUT discharged only through 80 kohm, so a short EN
       pulse from code 1023 left VOUT near 2 V when the buffer restarted.
     - medium
     - The NMOS pull-down of about 1 kohm on VOUT while PWREN is low.
     - ``make sequence``, EN pulse after ready at 50 and 200 pF
   * - P3
     - The cost table left out the faults and put the channel at 4 minutes.
     - medium
     - A budget of 180 CPU minutes with the faults, each fault aimed at its
       shortest bench.
     - ``doc/signoff_cost.rst``
   * - P4
     - The drawn string had no locked limits.
     - medium
     - ``signoff/string_dac.toml`` includes the locked
       ``string_dac.limits.toml`` and runs DRC, LVS, extraction and the
       string's own boundary DNL with 4 samples at each corner.
     - ``signoff run signoff/string_dac.toml``
   * - P5
     - At 200 pF the loop's own overshoot after slew reaches 40 to 77 mV
       above 1.2 V.
     - medium
     - The 50 mV bound is held at 50 pF. At 10 and 200 pF the highest VOUT
       is printed by the sequencing runs.
     - ``make sequence``

Review of the specification as built
------------------------------------

The landed channel was read as netlists, benches, layout script, model and
documents, with runs at one corner each. Rows marked open are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The sign-off took 417 CPU minutes, so CI could not finish on a 2-core
       machine. Every tolerance lever was blocked by time-step stops named
       vref_in.
     - high
     - KLU in the decks where it gives the same figures (calibration,
       channel, dnl, op, trim, settle, supply), a sine bench clock where the
       clock reaches only the logic's input bridge, a short transistor deck
       for the model's comparison, and the select-shifter fault aimed at the
       shifter's own row. The cause of the stops was not isolated in three
       recorded attempts (``doc/failures.rst``). With reltol 1e-3 the
       calibration deck stopped in 12 of its 32 samples, so no tolerance is
       loosened. On Sparse a slow_cold calibration sample took over an
       hour, so the calibration and trim decks stay on KLU. The CI run of
       5ad0390 took 272.0 CPU minutes and that of 0b07410, on an idle
       machine, 171.6, so the budget is not held on every machine (open).
     - CPU lines of ``.ci/run``, recorded in ``doc/signoff_cost.rst``
   * - B2
     - The channel's operating point converged only with 1 Tohm on every
       node (rshunt).
     - high
     - Power-down switches give every node a DC path with PWREN low, the
       bias inverts its own enable, and rshunt is gone from the options. A
       pull holds the DAC node at VSS, because with no tap selected (the
       logic's outputs at the operating point, or VDDL down) the string and
       tree floated, and reset parks the string at code 0 so that the pull
       draws nothing from VREF. The trim DAC has its own enable and parks
       its diodes and bit nodes while disabled. The decks on KLU step gmin by
       a factor of 3, because KLU's operating points moved with the matrix
       order.
     - own rows ``op_agreement`` and ``op_powered_down``, op bench with the
       transient fallback switched off, four corners
   * - B3
     - At fast_hot the folded cascode sits at the edge of saturation (8 mV
       of Vds - Vdsat on the PMOS cascode at code 32).
     - medium
     - Open: a cascode bias that tracks the output stage and wider sinks.
     - headroom row of the op bench, still to be built
   * - B4
     - The rejection from VDD falls to 21 dB at 100 kHz at typical and
       18 dB at slow_cold, as the loop gain falls.
     - high
     - The Miller capacitor on pb shrinks from 1.7 to 0.1 pF and the one on
       the folded node trimn grows to 3.0 pF, the bias
       block's core device and output sinks are cascoded, and the fine
       shifters run from vtree, VDD filtered through 2 Mohm and 10 pF
       (``doc/failures.rst``, supply rejection 21 dB at 100 kHz).
     - own rows ``supply_rejection_1khz`` (at least 60 dB) and
       ``supply_rejection_100khz`` (at least 40 dB) at four corners from
       ``.ac`` in the op bench at code 528; the rejection from VDDL and the
       ripple with 100 mV of 100 kHz on VDD as stretch rows beside them;
       fault ``compensation_on_pb`` (the 3.0 pF capacitor on pb) fails
       ``supply_rejection_100khz`` at every corner (16.5 to 23.5 dB)
   * - B5
     - ``make test`` failed on a fresh clone with no pytest, and CI tested
       under a Python of its own.
     - medium
     - ``make test`` builds a venv under ``build/`` with pytest and
       matplotlib, ``make channel`` builds the logic and the string first,
       and ``.ci/run`` calls ``make test``.
     - fresh clone with an empty HOME, ``make test`` then ``make channel``;
       ``tests/test_setup.py``
   * - B6
     - Several power-sequencing cases are still open, yet the datasheet said
       the supplies may rise in any order.
     - medium
     - Open: the cases are run again on the final monitor. The datasheet
       claims only the orders that the runs show.
     - ``make sequence``, ``sequence_target`` in ``signoff/pending``
   * - B7
     - Documents quoted figures that no run shows (VDDL threshold 0.82 V,
       200 pF emptied within 1 us, a row printed twice, the logic power's
       corner).
     - low
     - Each claim names its run or is gone.
     - datasheet and README read against the release run
   * - B8
     - Bench loads are lighter than the circuit's, and only SEL has an
       estimated wire load.
     - low
     - Loads from the fan-out and the drawn string's extraction in the
       shifter and string benches, and estimated Metal3 wiring on DAC,
       TRIMP, TRIMN, the comparator's VOUT wire and the bias lines in the
       channel.
     - shifter bench at four corners, shifter_corner, string bench at
       typical and channel bench at typical, each run once on the change
   * - B9
     - The comparator's rows hold on the testbenches' ideal 5 uA sink. On the
       bias block's current its input pair is in triode at slow_hot.
     - medium
     - Open: the rows name the ideal sink.
     - ``comparator_bias`` in ``signoff/pending``

Review of the plan for supply rejection and power-down
------------------------------------------------------

The plan for the numerics, the supply rejection and the power-down was read
against the built design before the work began. Rows marked open are listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - A string switch at the top of the coarse string, gated from VDD with
       its source at 1.2 V, would put VDD on the reference at about -60 dB.
     - high
     - Open: the power-down switch is not built yet.
     - rejection rows with the switch in, still to be run
   * - Q2
     - Miller capacitor xcc1 (1.7 pF) returned to pb, which follows VDD, and
       that alone held the rejection near 27 dB at 100 kHz.
     - high
     - 0.1 pF stays on pb, where none let VOUT overshoot to 1.55 V at
       power-up, and 3.0 pF goes to trimn. The loop was run again at 10 to
       200 pF and the three output levels at four corners.
     - ``supply_rejection_1khz`` and ``supply_rejection_100khz``; loop and
       settle rows
   * - Q3
     - The cost table did not close, and new rows would add decks.
     - high
     - The rejection rows come from the op bench's operating point, with no
       deck of their own. The sign-off still exceeds its budget (open).
     - CPU lines of ``.ci/run``, ``signoff_cost`` in ``signoff/pending``
   * - Q4
     - Gating the whole supply monitor with EN breaks CLAMP, and the SUPOK
       delay capacitor is reset only by CLAMP.
     - high
     - Open: part of the power-down work.
     - power-down current row and ``make sequence``, still to be built
   * - Q5
     - A headroom row at code 0 fails by construction, since the output NMOS
       has no Vds there.
     - medium
     - Open: the headroom figure is held at codes 32, 528 and 1023 and the
       output devices' region only printed, once it is built.
     - op bench, ``headroom`` in ``signoff/pending``
