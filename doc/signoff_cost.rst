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

The table below comes from the release run of 2026-12-21 (``signoff run
--release`` on both configurations at commit d0303b0, on an 8-core machine
with nothing else running), made with ``scripts/signoff_cost.py`` from that
run's folders. That run was not timed by ``time``, so its total is the sum of
the runs' own times, 439.0 minutes. Up to eight simulations and the two
threads of the flow shared the eight cores, so each run's time is longer than
its CPU time. The CI run before the model, the logic bench and the flow were
added measured 235.7 CPU minutes against 236.2 minutes of runs, when the same
benches took about two thirds of the times below (the dnl bench 29.9 minutes
against 46.8, the channel bench 26.4 against 36.1). The sign-off is therefore
about 300 CPU minutes, roughly 120 minutes or two thirds over the budget of
180. The CPU minutes of the present CI run are printed by ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Run minutes
   * - regtap
     - calibration
     - 32
     - 213.1
   * - regtap
     - channel
     - 4
     - 36.1
   * - regtap
     - comparator
     - 4
     - 1.1
   * - regtap
     - dnl
     - 4
     - 46.8
   * - regtap
     - fault buffer_compensation
     - 12
     - 0.5
   * - regtap
     - fault calibration_average_low
     - 1
     - 0.0
   * - regtap
     - fault select_shifter_on_vddl
     - 4
     - 42.3
   * - regtap
     - flow
     - 1
     - 4.5
   * - regtap
     - logic
     - 1
     - 0.1
   * - regtap
     - loop
     - 36
     - 1.8
   * - regtap
     - model
     - 4
     - 43.6
   * - regtap
     - monitor
     - 4
     - 2.6
   * - regtap
     - noise
     - 4
     - 5.7
   * - regtap
     - offset
     - 32
     - 4.6
   * - regtap
     - op
     - 4
     - 9.4
   * - regtap
     - settle
     - 4
     - 9.4
   * - regtap
     - shifter_corner
     - 4
     - 0.3
   * - regtap
     - startup
     - 5
     - 1.7
   * - regtap
     - supply
     - 1
     - 0.8
   * - regtap
     - trim
     - 4
     - 10.3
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
     - 4.0
   * - total
     -
     -
     - 439.0

Where the time goes
-------------------

The calibration bench is about half of the run: 32 mismatch samples, each
about 4.5 CPU minutes against the 2.5 minutes planned. The dnl deck comes
next, because it runs three times at each corner (its own row, the model's
own transistor run and the select-shifter fault), about 90 CPU minutes in
all, and then the channel bench. The flow takes about 5 CPU minutes, and the
logic bench and reset test a few seconds.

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
