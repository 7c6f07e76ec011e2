Sign-off cost
=============

The whole sign-off, ``signoff run`` on every configuration in ``signoff/``
with the faults, is budgeted at 180 CPU minutes, so that CI finishes well
inside its time on a 2-core machine. ``.ci/run`` prints the CPU minutes of
each configuration's run, taken by bash's ``time`` over the run and every
process it waited for. The table below gives each bench's share, made by
``scripts/signoff_cost.py`` from the run folders of the same CI run. It
times each simulation from its command line to the last write of its log,
which is its CPU time when no more runs than cores are going, and it takes
the layout checks from the report. Nothing in CI gates on these times.

The figures come from the CI run of 2026-12-21 on a clean clone of commit
1f81056, on an 8-core machine with nothing else running. Its ``== cpu``
lines gave 413.3 CPU minutes (69.9 minutes of wall time) for
``signoff/regtap.toml`` and 3.9 CPU minutes (0.7 minutes of wall time) for
``signoff/string_dac.toml``, so 417.2 CPU minutes in all, 237 minutes or
132 % over the budget of 180. The table was made with
``scripts/signoff_cost.py`` from that run's folders, and its runs add up to
423.0 minutes.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Run minutes
   * - regtap
     - calibration
     - 32
     - 204.6
   * - regtap
     - channel
     - 4
     - 33.4
   * - regtap
     - comparator
     - 4
     - 1.4
   * - regtap
     - dnl
     - 4
     - 37.8
   * - regtap
     - fault buffer_compensation
     - 12
     - 0.6
   * - regtap
     - fault calibration_average_low
     - 1
     - 0.1
   * - regtap
     - fault select_shifter_on_vddl
     - 4
     - 44.2
   * - regtap
     - flow
     - 1
     - 4.7
   * - regtap
     - logic
     - 1
     - 0.1
   * - regtap
     - loop
     - 36
     - 1.9
   * - regtap
     - model
     - 4
     - 45.2
   * - regtap
     - monitor
     - 4
     - 2.9
   * - regtap
     - noise
     - 4
     - 5.0
   * - regtap
     - offset
     - 32
     - 5.6
   * - regtap
     - op
     - 4
     - 9.5
   * - regtap
     - settle
     - 4
     - 8.3
   * - regtap
     - shifter_corner
     - 4
     - 0.3
   * - regtap
     - startup
     - 5
     - 1.6
   * - regtap
     - supply
     - 1
     - 0.8
   * - regtap
     - trim
     - 4
     - 10.9
   * - string_dac
     - drc check
     - 1
     - 0.3
   * - string_dac
     - lvs check
     - 1
     - 0.0
   * - string_dac
     - pex check
     - 1
     - 0.0
   * - string_dac
     - string
     - 16
     - 3.8
   * - total
     -
     -
     - 423.0

Where the time goes
-------------------

The calibration bench is about half of the run: 32 mismatch samples at
about 6.4 minutes each, against the 2.5 minutes planned. In the CI run before
the model, the logic bench and the flow were added, the same samples took
4.5 minutes, and the benches that did not change (channel, dnl) took about
26 % longer here than there. The rest of the calibration bench's rise,
roughly 13 %, is the tighter time-step control (xtrtol 5 instead of 7) that lets every
sample finish. The dnl deck comes next, because it runs three times at each
corner (its own row, the model's own transistor run and the select-shifter
fault), 127 minutes in all, and then the channel bench. The flow takes about
5 minutes, and the logic bench and reset test a few seconds.

The first cut took 428 CPU minutes. Its calibration sample took 458 s and
its channel run about 16 minutes. The levers that were used are fewer idle
devices (one CLAMP inverter for every level shifter, no complementary output
where it is unused, one device for each trim bit), benches that start from
the converged operating point instead of ramping VDD from zero, and
``xtrtol=7`` in the benches with the logic in d_cosim, which cut the channel
bench's timepoints by 40 % with the same figures.

Three things keep the run over its budget:

- The calibration bench runs the logic in d_cosim. Running the two searches
  in the bench's control block with pauses and ``resume`` was tried first and
  stopped most mismatch samples with a time step too small after a resume
  (``doc/failures.rst``). Every comparator strobe edge costs about 100
  timepoints, and a sample has 24 of them.
- The dnl bench holds each of its 63 codes in a transient, because a DC
  sweep with the level shifters in the path fell back to gmin stepping at
  every point where a shifter flips (about 30 s a point). Each held code
  costs about 150 timepoints. The deck now runs three times a corner: as its
  own row, inside the model's bench, which must make its own transistor run,
  and under the select-shifter fault, which is aimed at it because it is the
  shortest row that the fault fails.

- The channel bench keeps the logic's sg13g2_buf_1 drivers at transistor
  level. They and the XSPICE devices raise the cost of each iteration by
  about 45 % against the calibration bench, which drives the shifters
  through 1 kohm.

The dnl deck was profiled at typical with ``rusage all`` and its time vector
written out: 41,508 iterations at about 12 ms each, 7,841 accepted and 2,604
rejected timepoints, and 6,221 of the accepted points in the first 15 ns
after one of the 63 code changes. The 5 us hold is therefore no lever. With
1 nF instead of 10 pF at the reference pin the run took exactly the same
iterations and timepoints, and with 50 ns instead of 5 ns input edges it
stopped with a time step too small during the first code change
(``doc/failures.rst``). The cost stays, and it is counted here.
