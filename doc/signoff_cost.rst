Sign-off cost
=============

The whole sign-off, ``signoff run`` on every configuration in ``signoff/``
with the faults, is budgeted at 180 CPU minutes, so that CI finishes well
inside its 120 minutes on a 2-core machine. ``.ci/run`` prints the CPU
minutes of each configuration's run, taken by bash's ``time`` over the run and
every process it waited for. The table below gives each bench's share, made
by ``scripts/signoff_cost.py`` from the run folders of the same CI run. It
times each simulation from its command line to the last write of its log,
which is its CPU time when no more runs than cores are going, and it takes
the layout checks from the report. Nothing in CI gates on these times.

The figures come from the CI run of 2026-12-21 on a clean clone of commit
5ad0390 with an empty HOME, on an 8-core machine, which ended in
``SIGNOFF PASS`` on both configurations. Its ``== cpu`` lines gave

.. code-block:: text

   == cpu signoff/regtap.toml: 265.3 CPU minutes, 40.4 minutes of wall time
   == cpu signoff/string_dac.toml: 6.7 CPU minutes, 1.1 minutes of wall time

Total 272.0 CPU minutes, 92.0 minutes or 51 % over the budget of 180
(417.2 in the CI run of 1f81056, 276.4 in that of b0a86c6). Other
simulations ran on the machine during part of that run, so the CPU lines
may read a little high. The table was made with ``scripts/signoff_cost.py``
from that run's folders, and its runs add up to 324.3 minutes, because a
run's span includes time spent waiting for a core. The calibration deck
takes 165.6 of them, 5.2 minutes a sample on KLU.

Three recorded attempts on the calibration deck did not close the gap: KLU
with the sine clock (4.4 minutes a sample, kept); reltol 1e-3, which halved
the time but stopped 12 of 32 samples; backward Euler at reltol 1e-3, which
never stopped but took 335 to 342 s a sample. No tolerance lever is safe
while the time-step stops named vref_in have no cause
(``doc/failures.rst``).

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Run minutes
   * - regtap
     - calibration
     - 32
     - 165.6
   * - regtap
     - channel
     - 4
     - 34.7
   * - regtap
     - comparator
     - 4
     - 1.4
   * - regtap
     - dnl
     - 4
     - 31.3
   * - regtap
     - fault buffer_compensation
     - 12
     - 0.7
   * - regtap
     - fault calibration_average_low
     - 1
     - 0.1
   * - regtap
     - fault select_shifter_on_vddl
     - 4
     - 0.3
   * - regtap
     - flow
     - 1
     - 6.1
   * - regtap
     - logic
     - 1
     - 0.1
   * - regtap
     - loop
     - 36
     - 2.4
   * - regtap
     - model
     - 4
     - 12.9
   * - regtap
     - monitor
     - 4
     - 2.9
   * - regtap
     - noise
     - 4
     - 14.6
   * - regtap
     - offset
     - 32
     - 15.6
   * - regtap
     - op
     - 4
     - 11.2
   * - regtap
     - settle
     - 4
     - 6.0
   * - regtap
     - shifter_corner
     - 4
     - 0.2
   * - regtap
     - startup
     - 5
     - 3.4
   * - regtap
     - supply
     - 1
     - 0.4
   * - regtap
     - trim
     - 4
     - 7.5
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
     - 6.5
   * - total
     -
     -
     - 324.3

A later run
-----------

The CI run of 2026-12-22 on a clean clone of commit 0b07410 with an empty
HOME, on an 8-core machine with nothing else running, ended in
``SIGNOFF PASS`` on both configurations. Its decks differ from those of
5ad0390 in one curve output of the op bench, the fault
``compensation_on_pb`` (5.5 minutes here) and comment lines, and from those
of 29b79a5, whose CI run gave 267.2 CPU minutes, in two comment lines only.
Its ``== cpu`` lines gave

.. code-block:: text

   == cpu signoff/regtap.toml: 168.0 CPU minutes, 23.5 minutes of wall time
   == cpu signoff/string_dac.toml: 3.6 CPU minutes, 0.7 minutes of wall time

Total 171.6 CPU minutes, 8.4 minutes under the budget of 180. The
calibration deck took 87.7 minutes, 2.7 a sample, against 5.2 in the run of
5ad0390 on the same deck, so the difference comes from the machine and its
load and not from the design. Which of the two it was has not been run
apart. The sign-off therefore meets its budget on one machine and not on
another, and ``signoff_cost`` stays open. The bench table below was made by
``scripts/signoff_cost.py`` from that run's folders, and its runs add up to
172.4 minutes.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Run minutes
   * - regtap
     - calibration
     - 32
     - 87.7
   * - regtap
     - channel
     - 4
     - 14.0
   * - regtap
     - comparator
     - 4
     - 0.7
   * - regtap
     - dnl
     - 4
     - 21.3
   * - regtap
     - fault buffer_compensation
     - 12
     - 0.4
   * - regtap
     - fault calibration_average_low
     - 1
     - 0.0
   * - regtap
     - fault compensation_on_pb
     - 4
     - 5.5
   * - regtap
     - fault select_shifter_on_vddl
     - 4
     - 0.1
   * - regtap
     - flow
     - 1
     - 2.8
   * - regtap
     - logic
     - 1
     - 0.0
   * - regtap
     - loop
     - 36
     - 1.0
   * - regtap
     - model
     - 4
     - 5.3
   * - regtap
     - monitor
     - 4
     - 1.4
   * - regtap
     - noise
     - 4
     - 6.4
   * - regtap
     - offset
     - 32
     - 8.4
   * - regtap
     - op
     - 4
     - 5.4
   * - regtap
     - settle
     - 4
     - 2.7
   * - regtap
     - shifter_corner
     - 4
     - 0.1
   * - regtap
     - startup
     - 5
     - 1.0
   * - regtap
     - supply
     - 1
     - 0.2
   * - regtap
     - trim
     - 4
     - 4.2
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
     - 3.5
   * - total
     -
     -
     - 172.4
