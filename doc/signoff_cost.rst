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

The figures come from the final run of ``.ci/run`` on a clean clone, on an
8-core machine with nothing else running. Its ``== cpu`` lines gave 232.5 CPU
minutes (29.4 minutes of wall time) for ``signoff/regtap.toml`` and 3.2 CPU
minutes (0.5 minutes of wall time) for ``signoff/string_dac.toml``, so
235.7 CPU minutes in all, 56 minutes or 31 % over the budget of 180. The
table was made with ``scripts/signoff_cost.py`` from that run's folders, and
its runs add up to 236.2 minutes.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Run minutes
   * - regtap
     - calibration
     - 32
     - 142.7
   * - regtap
     - channel
     - 4
     - 26.4
   * - regtap
     - comparator
     - 4
     - 0.9
   * - regtap
     - dnl
     - 4
     - 29.9
   * - regtap
     - fault buffer_compensation
     - 12
     - 0.6
   * - regtap
     - loop
     - 36
     - 1.4
   * - regtap
     - monitor
     - 4
     - 2.2
   * - regtap
     - noise
     - 4
     - 4.8
   * - regtap
     - offset
     - 32
     - 3.2
   * - regtap
     - op
     - 4
     - 5.3
   * - regtap
     - settle
     - 4
     - 7.0
   * - regtap
     - shifter_corner
     - 4
     - 0.2
   * - regtap
     - startup
     - 5
     - 1.1
   * - regtap
     - supply
     - 1
     - 0.6
   * - regtap
     - trim
     - 4
     - 6.7
   * - string_dac
     - drc check
     - 1
     - 0.2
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
     - 3.0
   * - total
     -
     -
     - 236.2

Where the time goes
-------------------

The calibration bench is 60 % of the run: 32 mismatch samples at about 4.5
minutes each, against the 2.5 minutes planned. The dnl bench (7.5 minutes a
corner) and the channel bench (6.6 minutes a corner) come next. Everything
else, the faults and the drawn string's checks and runs included, takes 37
minutes.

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
  costs about 150 timepoints.
- The channel bench keeps the logic's sg13g2_buf_1 drivers at transistor
  level. They and the XSPICE devices raise the cost of each iteration by
  about 45 % against the calibration bench, which drives the shifters
  through 1 kohm.
