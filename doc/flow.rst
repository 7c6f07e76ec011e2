Logic flow
==========

regtap_ctrl (``rtl/regtap_ctrl.sv``) is synthesised, placed and routed on
IHP SG13G2 sg13g2_stdcell by the stock OpenROAD-flow-scripts, platform
ihp-sg13g2. The flow times the routed block at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners of the kit, with a 5 % derate, at the
1 MHz bench clock. Three rows of the specification hold its result: no
negative setup slack, no negative hold slack, and no violation left after
detailed routing.

Running the flow
----------------

The flow is run by ``flow/run.sh``, which takes the work folder as its only
argument (``build/flow`` by default) and starts with an empty one::

    flow/run.sh build/flow

It runs ``make finish`` of the stock flow from the work folder with
``flow/config.mk`` as the design configuration, so nothing is written into
``$FLOW_HOME``. ``FLOW_HOME`` defaults to ``/opt/orfs/flow`` and
``NUM_CORES`` to 2. The reports are in
``reports/ihp-sg13g2/regtap_ctrl/base`` of the work folder, and the layout
is ``results/ihp-sg13g2/regtap_ctrl/base/6_final.gds``.

The bench ``flow`` (``benches/flow.py``) runs the same script into its run
folder and prints the figures::

    signoff sim signoff/regtap.toml flow

The bench needs no corner, because the flow times both Liberty corners
itself. It exits non-zero when the flow fails, when a report is missing, or
when a figure can't be read.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Variable
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - the stock flow repairs one corner unless both are named
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - SystemVerilog source, read by the read_slang built into Yosys
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 35 %, 0.6
     - room for the router on a small block (a trial at 55 % had more
       violations after the router's first pass, 204 against 143)
   * - ``MAKE_TRACKS``
     - ``flow/make_tracks.tcl``
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' grid,
       which the platform's tracks miss
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - layer adjustment 0.3
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree too
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the SDC is read again once the tree is built, then timing is
       repaired and the placement legalised
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold is repaired to a small margin at both corners
   * - ``FILL_CELLS``
     - sg13g2_fill_1, _2, _4, _8
     - no decap cells
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/final_corners.tcl``
     - writes the worst setup and hold slack of each corner to
       ``6_final_slow.rpt`` and ``6_final_fast.rpt``

The stock scripts unset ``SDC_FILE`` before clock tree synthesis, so the
hook finds the SDC as ``REGTAP_SDC``. ``flow/run.sh`` sets ``TMPDIR`` to
``/tmp`` for abc's scratch files.

Constraints
-----------

``flow/regtap_ctrl.sdc`` holds the constraints. The clock ``clk`` has a
period of 1000 ns, with 1 ns of setup uncertainty for the bench generator's
jitter and 0.05 ns for hold. Every input is driven by an sg13g2_buf_4, every
output drives 10 fF (a level shifter's input inverter and its wire), and
fanout is limited to 8. The derate is 0.95 early and 1.05 late, on cells and
nets, at both corners.

Port delays count from the mean clock arrival at the registers. Before the
tree is built that is the clock port, and afterwards the SDC names the
register nearest the mean as the reference pin, through the helper
``at_mean_arrival`` of signoff's ``sdc.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 46

   * - Port
     - Max (ns)
     - Min (ns)
     - Budget
   * - ``code[9:0]``
     - 500
     - 0
     - launched by the bench on the rising edge, with half the period for
       its driver and wiring
   * - ``cmp_out``
     - 300
     - 0
     - returns within the cycle of the strobe, 100 ns through the level
       shifter, 100 ns of comparator decision and 100 ns of margin
   * - ``sel``, ``fine``, ``trim``, ``swap``, ``cmp_clk``, ``cmp_en``,
       ``pwr_en``
     - 500
     - 0
     - half the period is left for the level shifters (100 ns at most) and
       the switches behind them
   * - ``ready``, ``cal_sat``
     - 500
     - 0
     - sampled by the bench at its next rising edge
   * - ``en``, ``supply_ok``
     - 20
     -
     - asynchronous, see below

``en`` and ``supply_ok`` only clear the two-flop reset synchroniser, which
retimes the release. Their paths are bounded at 20 ns without clock latency
(``set_max_delay -ignore_clock_latency``), a few gates with room to spare, so
that a detour still shows, and they have no hold check. This bound is the
tightest setup constraint of the block, so the setup figure is its slack.

Results
-------

One run of the bench (``signoff sim`` on the bench ``flow``, NUM_CORES=2)
gave the figures below. Cells and area exclude the filler cells. The power is
the flow's own report_power at the fast corner, where it is highest, with
the activity that OpenSTA assumes when none is set, as the flow leaves it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ``flow.setup_slack_ns`` (worst, at slow)
     - 19.49
     - >= 0
   * - ``flow.hold_slack_ns`` (worst, at fast)
     - 0.112
     - >= 0
   * - ``flow.route_violations``
     - 0
     - 0
   * - ``flow.cells``
     - 518
     -
   * - ``flow.area_um2``
     - 8072
     -
   * - ``flow.power_uw`` (fast corner)
     - 8.67
     -
   * - ``flow.cpu_s`` (CPU time of the flow)
     - 309 s
     -

The worst clocked path (``code[7]`` to a ``sel`` register) has 497.6 ns of
setup slack at the slow corner. The flow inserted six hold buffers after the tree.
At the slow corner the power is 5.96 uW.

Limitations
-----------

The flow's ``make lvs`` fails as installed and is not run, and no KLayout
DRC is run on the GDS. The route violations are the detailed router's own.
The typical Liberty corner is used for synthesis only. Both corners are
timed in one OpenROAD session, where sign-off times one corner at a time.
