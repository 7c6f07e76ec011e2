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
b0a86c6 with an empty HOME, on an 8-core machine. Its ``== cpu`` lines gave

.. code-block:: text

   == cpu signoff/regtap.toml: 273.0 CPU minutes, 45.1 minutes of wall time
   == cpu signoff/string_dac.toml: 3.4 CPU minutes, 1.0 minutes of wall time

Total 276.4 CPU minutes, 96.4 minutes or 54 % over the budget of 180
(417.2 in the CI run of 1f81056). The table was made with
``scripts/signoff_cost.py`` from that run's folders, and its runs add up to
300.8 minutes, because a run's span includes time spent waiting for a core.
That run failed three rows: two calibration samples and the trim bench at
typical, whose operating points fell back to a transient that failed with
KLU. Commit cd92284 put both decks back on Sparse. In its CI run the
calibration samples at typical took about 480 s each against about 275 s
with KLU, and those at slow_cold over 20 minutes each, most of it in the
operating point. Estimated from those samples the calibration line grows to
roughly 400 CPU minutes and the sign-off to over 500, far beyond what a
2-core machine can run in CI's 120 minutes.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Run minutes
   * - regtap
     - calibration
     - 32
     - 146.5
   * - regtap
     - channel
     - 4
     - 24.7
   * - regtap
     - comparator
     - 4
     - 1.4
   * - regtap
     - dnl
     - 4
     - 41.4
   * - regtap
     - fault buffer_compensation
     - 12
     - 1.1
   * - regtap
     - fault calibration_average_low
     - 1
     - 0.0
   * - regtap
     - fault select_shifter_on_vddl
     - 4
     - 0.4
   * - regtap
     - flow
     - 1
     - 3.9
   * - regtap
     - logic
     - 1
     - 0.1
   * - regtap
     - loop
     - 36
     - 2.0
   * - regtap
     - model
     - 4
     - 11.1
   * - regtap
     - monitor
     - 4
     - 3.1
   * - regtap
     - noise
     - 4
     - 21.1
   * - regtap
     - offset
     - 32
     - 15.2
   * - regtap
     - op
     - 4
     - 5.6
   * - regtap
     - settle
     - 4
     - 6.6
   * - regtap
     - shifter_corner
     - 4
     - 0.3
   * - regtap
     - startup
     - 5
     - 2.0
   * - regtap
     - supply
     - 1
     - 0.4
   * - regtap
     - trim
     - 4
     - 6.9
   * - string_dac
     - drc check
     - 1
     - 0.5
   * - string_dac
     - lvs check
     - 1
     - 0.1
   * - string_dac
     - pex check
     - 1
     - 0.1
   * - string_dac
     - string
     - 16
     - 6.4
   * - total
     -
     -
     - 300.8

Against the budget
------------------

The budget table of the plan (Sign-off cost in the architecture) and the
run above, in CPU minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget
     - CI run of b0a86c6
   * - calibration (32 runs)
     - 90
     - 146.5 (roughly 400 on Sparse, estimated from the typical and slow_cold samples)
   * - channel (4 runs)
     - 16
     - 24.7
   * - dnl, once a corner
     - 20
     - 41.4
   * - model
     - 8
     - 11.1
   * - op
     - 6
     - 5.6
   * - other benches and own rows
     - 20
     - 59.0 (noise 21.1 and offset 15.2 of it)
   * - string_dac
     - 4
     - 7.1
   * - logic bench and flow
     - 6
     - 4.0
   * - faults
     - 8
     - 1.5
   * - total
     - 178
     - 300.8

Where the time goes
-------------------

The calibration bench is more than half of the run, with 32 mismatch
samples of the whole channel and the logic in d_cosim. Each sample spends
most of its timepoints after the 24 comparator strobes, and about 20 s to
40 s in its operating point, which without rshunt converges by dynamic gmin
stepping. The dnl bench comes next. It now runs once a corner, because the
model bench compares the model with a short transistor deck of its own
(about 2 minutes a corner) and the select-shifter fault is aimed at the
shifter's own bench. The noise bench needs Sparse for ``.noise``, and its
operating point at slow_cold took about 17 minutes.

Levers taken
------------

.. list-table::
   :header-rows: 1

   * - Lever
     - Effect
   * - KLU in the channel, dnl, op, settle and supply decks
     - 17 to 50 % less time a run with the same figures (scratch runs at
       typical, each against Sparse)
   * - Sine bench clock where the clock reaches only the logic's bridge
     - no breakpoints from the pulse's corners, same figures (calibration
       at typical, nominal)
   * - Short transistor deck in the model bench
     - about 2.3 minutes a corner against 11.3
   * - select-shifter fault aimed at ``shifter_flip``
     - 4 short runs against four dnl transients (44 CPU minutes)
   * - powered-down operating point read from the start of the op bench's
       power-up transient
     - one operating point less a corner

Attempts at the shortfall
-------------------------

The budget needs the calibration bench at about 2.8 minutes a sample, and
these attempts were recorded on it (``doc/failures.rst``):

1. KLU with the sine clock took 4.4 minutes at typical (nominal, 265 s on a
   busy machine), and two mismatch samples of the CI run then fell back to
   a transient operating point that failed, so the deck is back on Sparse.
2. KLU with reltol 1e-3 halved the time (132 s) with the same trim codes,
   but 12 of the 32 samples stopped with a time step too small while the
   buffer came up.
3. Backward Euler with reltol 1e-3 ran two typical samples, one of them a
   sample that had stopped, with the same trim codes, but in 335 to 342 s.

No tolerance lever is safe while the cause of the time-step stops is not
found, so the sign-off stays over its budget and the shortfall is listed in
``signoff/pending`` (``signoff_cost``).
