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

COST_SOURCE

COST_TABLE

Where the time goes
-------------------

COST_SUMMARY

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
