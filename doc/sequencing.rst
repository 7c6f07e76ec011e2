Power sequencing
================

regtap must come up the same way whatever order VDD, VDDL, VREF and EN
arrive in. The supply monitor holds SUPOK low until VDD, VDDL and VREF are all
good, CLAMP holds every level shifter output low while VDDL is absent, and the
logic restarts calibration whenever EN or SUPOK falls. While PWREN is low an
NMOS of about 1 kohm holds VOUT at VSS. When PWREN rises, VOUT must approach
1.2 V from below and stay within 50 mV above it until ready. The sequencing
runs check this on the whole channel with the calibration logic in the loop.

Testbench
---------

Each case is a plain ngspice deck in ``sequence/``. The decks instantiate the
channel (``spice/regtap.spice``) through ``sequence/channel.inc``, which adds
regtap_ctrl in d_cosim (Icarus), the adc and dac bridges, the sg13g2_buf_1
drivers on VDDL and the load on VOUT (parameter ``cload``, 50 pF unless the
run says otherwise). Every block is simulated from its schematic except
string_dac, which is simulated from its extracted layout, so you need
``make layout`` first (``make sequence`` does it for you).

VDD and VDDL are driven through 10 ohm with 10 pF of decoupling, VREF through
the 10 ohm of the bench reference, and the 1 MHz clock, EN and the code inputs
through 1 kohm. The clock and EN also pass through an sg13g2_buf_1 on VDDL, so
they stop while VDDL is absent. Each deck starts from the operating point of
the channel in the first state of its case.

The logic is built three ways, which differ only in the state of the flops at
time zero:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Build
     - Flops at time zero
     - Used by
   * - ``build/rtl/regtap_cosim.vvp`` (``sim/regtap_cosim.sv``)
     - unknown until the first reset
     - vdd_after_en, vdd_ramp_slow, vref_after_vdd, en_pulse_cal,
       low_vdd_cal, op_vddl_absent
   * - ``build/rtl/regtap_cosim_random.vvp`` (``sim/regtap_cosim_random.sv``)
     - drawn from seed 1729: 19 of the 32 selects high, trim 76, PWREN low,
       state Average, reset synchroniser at 10
     - vddl_absent, vddl_after_vdd, vddl_dip
   * - ``build/rtl/regtap_cosim_ready.vvp`` (``sim/regtap_cosim_ready.sv``)
     - calibrated at trim 64, ready, code 1023
     - en_pulse_ready

Note that the dac bridges start low, so the channel's operating point always
sees every logic output low, and the drawn or preset state reaches the level
shifters 1 ns later.

Running the cases
-----------------

Run every case at its corners and loads::

   make sequence

Run some cases, or single runs named case.corner.load::

   make sequence CASES="vdd_after_en vddl_dip"
   make sequence CASES=vdd_after_en.slow_cold.200p

Two runs go at a time, each on one thread (``SEQUENCE_JOBS=1`` makes it one).
A whole-channel run takes 14 to 26 CPU minutes, and a buffer deck about 10 s.
Each run leaves its deck and log in ``build/sequence/CASE.CORNER.LOAD/``, its
printout in
``build/sequence/CASE.CORNER.LOAD.txt``, and a line in
``build/sequence/results.csv``, which holds every run on record. The target
fails when a run fails or when a run of the list has no result yet.

To run one case by hand::

   signoff sim sequence/sequence.toml vdd_after_en --corner slow_cold --at cload=200p

``sequence/sequence.toml`` is used only for these runs. It has the corners of
``signoff/regtap.limits.toml`` and the cells and simulator options of
``signoff/regtap.toml``.

Cases
-----

Every case prints ``vout_peak_v``, the highest VOUT from PWREN rising to
ready, and the cases that calibrate print ``error_lsb``, VOUT at code 512 in
the microsecond before ready, against 1.2 V. ``vout_peak_v`` must be at most
1.25 V with 50 pF, and it is printed only at 10 and 200 pF. ``error_lsb`` must
be within 3 LSB.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Case
     - Sequence
     - Also printed and checked
   * - vdd_after_en
     - EN high and VDDL up from the start, VDD from 2 us in 2 us.
     - ``supok_us`` and ``ready_us`` from VDD at 90 %.
   * - vdd_ramp_slow
     - EN high, VDD from zero to its corner value over 100 us. This is the
       ungated hang check: the bias must start and calibration must end.
     - ``vdd_supok_v``, the VDD at which SUPOK rose; ``bias_start_us`` from
       PWREN to 90 % of the bias core's gate voltage, at most 10 us.
   * - vddl_absent
     - VDD from 1 us in 2 us, VDDL held at zero, random flops.
     - ``iref_ua`` (mean) and ``iref_peak_ua`` from VREF, at most 50 uA;
       ``vout_v`` at most 50 mV; ``shifter_max_v``, the highest true output
       of the 48 shifters from VDD at 1.5 V on, at most 0.1 V;
       ``taps_on``, the most selects high at once, 0.
   * - op_vddl_absent
     - Operating point with VDD up and VDDL at zero.
     - ``vout_v`` and ``iref_ua``; the operating point must converge.
   * - vddl_after_vdd
     - VDD from 1 us in 2 us, VDDL from 8 us in 2 us, random flops. The run
       starts with both supplies at zero, because of op_vddl_absent.
     - ``taps_max``, the most selects high at once over the run, at most 1;
       ``iref_peak_ua``.
   * - vddl_dip
     - Every supply up, random flops, VDDL down to 0.4 V for 4 us at 12 us.
     - ``ready_before``, ``supok_drops`` and ``ready_drops`` must be 1;
       ``taps_after`` at most 1.
   * - vref_after_vdd
     - VDD, VDDL and EN up, VREF from 2 us in 2 us.
     - ``vref_supok_v``, the VREF at which SUPOK rose.
   * - en_pulse_cal
     - EN high at 1 us, low for 1 us from 21 us, in search A.
     - ``search_cut`` (a strobe came before the pulse) and ``pwren_drops``
       must be 1; ``ready_us`` from EN rising again.
   * - en_pulse_ready
     - Calibrated at code 1023, EN low for 0.5 us at 8 us.
     - ``vout_peak_v`` here runs from PWREN rising after the pulse to the
       cycle before the logic loads code 1023, and ``error_lsb`` is the
       midscale in that cycle; ``vout_restart_v``, VOUT when PWREN rises.
   * - low_vdd_cal
     - EN high, VDD from 2.70 V up 20 mV/us to 2.88 V, just past SUPOK
       rising, then to 3.6 V in 2 us at 60 us.
     - ``error_low_lsb`` at 2.88 V; ``error_lsb`` at 3.6 V with the same
       trim; ``ready_before_raise`` and ``supok_held`` must be 1.

Two short decks of the buffer, bias and trim DAC alone (no logic, no string)
find where the start-up overshoot comes from. Each takes about 10 s.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Case
     - Sequence
     - Printed
   * - buffer_vdd_late
     - VDD from 2 us in 2 us with the buffer powered down, EN at 12.5 us,
       as in vdd_after_en.
     - ``peak_first``; the floating nodes ``pb_off``, ``trimp_off`` and
       ``trimn_off`` just before EN; ``gp_first``, the lowest output PMOS
       gate after EN.
   * - buffer_restart
     - VDD up, EN at 1 us, EN low from 20 to 23.5 us, as after a short EN
       pulse.
     - ``peak_first``, ``peak_restart``; pb, trimp and trimn at power-up
       (``_start``), settled (``_on``) and after the power-down (``_off``).

Results with the output hold
----------------------------

The buffer now holds its output stage off, with VOUT pulled to VSS, until a
node discharged by a copy of its sink bias releases it, 4 to 7 us after the
bias is up. These runs were made on that buffer. The slow_cold and
buffer-alone runs also have the comparator's present ratioed output latch,
while the typical whole-channel runs still had its NOR latch. Every figure
comes from the schematic blocks with the extracted string. Each run is named case.corner.load, and its deck,
log and printout are in ``build/sequence/`` under that name. CPU s is the
run's wall time on a loaded 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 16 11 7 50 7 9

   * - Case
     - Corner
     - Load
     - Figures
     - Result
     - CPU s
   * - vdd_after_en
     - typical
     - 50 pF
     - ``vout_peak_v`` 1.218, ``error_lsb`` -0.257, ``supok_us`` 3.78, ``ready_us`` 50.7
     - pass
     - 1185
   * - vdd_after_en
     - slow_cold
     - 50 pF
     - ``vout_peak_v`` 1.218, ``error_lsb`` -0.245, ``supok_us`` 5.85, ``ready_us`` 52.5
     - pass
     - 1484
   * - vddl_after_vdd
     - typical
     - 50 pF
     - ``vout_peak_v`` 1.218, ``error_lsb`` -0.257, ``taps_max`` 1, ``iref_peak_ua`` 44.3, ``ready_us`` 50.8
     - pass
     - 1015
   * - en_pulse_cal
     - typical
     - 50 pF
     - ``vout_peak_v`` 1.218, ``error_lsb`` -0.257, ``search_cut`` 1, ``pwren_drops`` 1, ``ready_us`` 46.5
     - pass
     - 1547
   * - en_pulse_ready
     - typical
     - 50 pF
     - operating point does not converge
     - fail
     - 89
   * - en_pulse_ready
     - slow_cold
     - 200 pF
     - ``vout_peak_v`` 1.221, ``vout_restart_v`` 2.3e-05, ``error_lsb`` 2.42, ``ready_us`` 46.0; VOUT had not left VSS before the pulse (see below)
     - pass
     - 1530
   * - buffer_vdd_late
     - all four
     - 50 pF
     - ``peak_first`` 1.201 to 1.202, ``gp_first`` 2.79 to 3.42
     - pass
     - 10 to 16
   * - buffer_restart
     - typical
     - 50 pF
     - ``peak_first`` 1.210, ``peak_restart`` 1.202
     - pass
     - 21
   * - buffer_restart
     - slow_cold
     - 50 pF
     - ``peak_first`` 1.201, ``peak_restart`` 1.031
     - pass
     - 20
   * - buffer_restart
     - slow_cold
     - 200 pF
     - stopped at 23.5 us, the restart's EN edge (time step too small on ``enh``)
     - fail
     - 16
   * - buffer_restart
     - fast_hot
     - 50 pF
     - ``peak_first`` 1.230, ``peak_restart`` 1.207
     - pass
     - 18
   * - buffer_restart
     - slow_hot
     - 50 pF
     - ``peak_first`` 1.201, ``peak_restart`` 1.201
     - pass
     - 18

Every whole-channel start-up now stays within 21 mV above 1.2 V. Two runs
are still open. The operating point of en_pulse_ready at typical does not
converge: that deck starts with the logic outputs low and the supplies fed
through 10 ohm, and gmin stepping, source stepping and the transient
operating point all fail. In en_pulse_ready at slow_cold the preset state
asks for code 1023 at once, but the output hold keeps VOUT at VSS for its
first 4 to 7 us, so the 0.5 us pulse at 8 us came before VOUT had left VSS.
The run therefore checks the restart, not the restart from full scale, and
the pulse must move later for that. The vdd_ramp_slow, vddl_dip,
op_vddl_absent and low_vdd_cal cases and the 10 and 200 pF start-up loads
were not repeated on the present buffer.

Results before the output hold
------------------------------

The runs below were made on the buffer before the output hold, and they
found its start-up and restart overshoot. The whole-channel cases that
failed on ``vout_peak_v`` were repeated above. Each run is named
case.corner.load. A run passes when every check of its case in
``sequence/run.py`` holds. CPU s is ngspice's analysis time.

.. list-table::
   :header-rows: 1
   :widths: 16 11 7 50 7 9

   * - Case
     - Corner
     - Load
     - Figures
     - Result
     - CPU s
   * - vdd_after_en
     - typical
     - 50 pF
     - ``vout_peak_v`` 3.071, ``error_lsb`` -0.257, ``supok_us`` 3.781, ``ready_us`` 50.7, ``trim_code`` 63
     - fail
     - 846
   * - vdd_after_en
     - slow_cold
     - 50 pF
     - ``vout_peak_v`` 2.84, ``error_lsb`` -0.245, ``supok_us`` 5.852, ``ready_us`` 52.5, ``trim_code`` 63
     - fail
     - 1048
   * - vdd_ramp_slow
     - slow_cold
     - 50 pF
     - ``vout_peak_v`` 2.795, ``error_lsb`` -0.245, ``vdd_supok_v`` 2.851, ``bias_start_us`` 0.661, ``ready_us`` 46.5
     - fail
     - 1566
   * - vddl_absent
     - typical
     - 50 pF
     - ``iref_ua`` 37.5, ``iref_peak_ua`` 37.5, ``vout_v`` 0.00177, ``shifter_max_v`` 7.8e-05, ``taps_on`` 0
     - pass
     - 54
   * - vddl_absent
     - fast_hot
     - 50 pF
     - ``iref_ua`` 40.9, ``iref_peak_ua`` 40.9, ``vout_v`` 0.00181, ``shifter_max_v`` 0.000104, ``taps_on`` 0
     - pass
     - 71
   * - op_vddl_absent
     - typical
     - 50 pF
     - operating point does not converge
     - fail
     - 61
   * - op_vddl_absent
     - fast_hot
     - 50 pF
     - ``vout_v`` 2.21e-06, ``iref_ua`` 40.9
     - pass
     - 43
   * - vddl_after_vdd
     - typical
     - 50 pF
     - ``vout_peak_v`` 3.064, ``error_lsb`` -0.257, ``taps_max`` 32, ``iref_peak_ua`` 44.3, ``ready_us`` 50.8
     - fail
     - 891
   * - vddl_dip
     - typical
     - 50 pF
     - ``ready_before`` 0, SUPOK 4.5 uV during the dip, back at 22.4 us; transient stopped at 24.5 us (time step too small on ``xdut.xmon.vddokb``)
     - fail
     - 383
   * - vref_after_vdd
     - typical
     - 50 pF
     - ``vout_peak_v`` 1.218, ``error_lsb`` -0.257, ``vref_supok_v`` 0.999, ``ready_us`` 46.7
     - pass
     - 922
   * - en_pulse_cal
     - typical
     - 50 pF
     - ``vout_peak_v`` 1.581, ``error_lsb`` -0.257, ``search_cut`` 1, ``pwren_drops`` 1, ``ready_us`` 46.5
     - fail
     - 1323
   * - en_pulse_cal
     - slow_cold
     - 50 pF
     - ``vout_peak_v`` 1.863, ``error_lsb`` -0.245, ``search_cut`` 1, ``pwren_drops`` 1, ``ready_us`` 46.5
     - fail
     - 996
   * - en_pulse_ready
     - typical
     - 50 pF
     - ``vout_peak_v`` 2.636, ``vout_restart_v`` 3.5e-05, ``error_lsb`` 0.255, ``ready_before`` 1, ``pwren_drops`` 1, ``ready_us`` 46.0
     - fail
     - 931
   * - en_pulse_ready
     - slow_cold
     - 200 pF
     - ``vout_peak_v`` 2.781, ``vout_restart_v`` 1.56e-05, ``error_lsb`` 2.045, ``ready_before`` 1, ``pwren_drops`` 1, ``ready_us`` 46.0
     - pass
     - 1084
   * - low_vdd_cal
     - slow_cold
     - 50 pF
     - ``vout_peak_v`` 1.217, ``error_lsb`` -0.253, ``error_low_lsb`` -0.244, ``vdd_supok_v`` 2.843, ``ready_before_raise`` 1, ``supok_held`` 1
     - pass
     - 889
   * - buffer_restart
     - typical
     - 50 pF
     - ``peak_first`` 1.202, ``peak_restart`` 1.59, ``pb_on`` 2.873, ``pb_off`` 1.714, ``trimp_off`` 1.054, ``trimn_off`` 0.471, ``gp_restart`` 1.977
     - fail
     - 9
   * - buffer_restart
     - slow_cold
     - 50 pF
     - ``peak_first`` 1.200; transient stopped at 23.5 us, the restart's EN edge (time step too small on ``enh``)
     - fail
     - 5
   * - buffer_restart
     - fast_hot
     - 50 pF
     - ``peak_first`` 1.233, ``peak_restart`` 1.2, ``pb_on`` 3.233, ``pb_off`` 2.169, ``trimp_off`` 0.823, ``trimn_off`` 0.696, ``gp_restart`` 2.407
     - pass
     - 6
   * - buffer_restart
     - slow_hot
     - 50 pF
     - ``peak_first`` 1.2, ``peak_restart`` 1.2, ``pb_on`` 2.656, ``pb_off`` 1.5, ``trimp_off`` 0.917, ``trimn_off`` 0.534, ``gp_restart`` 1.735
     - pass
     - 7
   * - buffer_restart
     - slow_cold
     - 200 pF
     - transient stopped at 23.5 us, the restart's EN edge (time step too small on ``enh``)
     - fail
     - 6
   * - buffer_vdd_late
     - typical
     - 50 pF
     - ``peak_first`` 3.067, ``pb_off`` 0.049, ``trimp_off`` 0.307, ``trimn_off`` 0.062, ``gp_first`` 1.532
     - fail
     - 6
   * - buffer_vdd_late
     - slow_cold
     - 50 pF
     - ``peak_first`` 2.837, ``pb_off`` 0.041, ``trimp_off`` 0.385, ``trimn_off`` 0.049, ``gp_first`` 1.093
     - fail
     - 5
   * - buffer_vdd_late
     - fast_hot
     - 50 pF
     - ``peak_first`` 3.069, ``pb_off`` 0.099, ``trimp_off`` 0.372, ``trimn_off`` 0.051, ``gp_first`` 2.185
     - fail
     - 5
   * - buffer_vdd_late
     - slow_hot
     - 50 pF
     - ``peak_first`` 2.616, ``pb_off`` 0.05, ``trimp_off`` 0.298, ``trimn_off`` 0.051, ``gp_first`` 1.571
     - fail
     - 5

The supply monitor, the clamp and the restart logic behaved as intended in
every run that got that far. SUPOK rose at 2.851 V on the slow ramp, at 2.843
V in low_vdd_cal and at a VREF of 1.0 V. The bias started 0.66 us after PWREN
on the slow ramp. Every calibration ended within 0.26 LSB of 1.2 V, and the
trim found at 2.88 V still gave -0.25 LSB at 3.6 V. In en_pulse_ready at 200
pF the midscale read 2.0 LSB high (0.25 LSB at 50 pF), most likely because it
is measured in the cycle after the average while the output still settles.
With VDDL absent the reference current stayed at the string's own 37.5 uA
(40.9 uA at fast_hot) with no select high. VREF rising after VDD ran to the
end at typical, so the stall on node vref seen in the first cut did not recur
there.

The runs fail on VOUT, which overshoots whenever the buffer starts from any
state other than its operating point: after VDD has come up with the buffer
off (vdd_after_en, vdd_ramp_slow, vddl_after_vdd) and after a short power-down
(en_pulse_cal, en_pulse_ready). The runs that start the buffer from the
operating point (vref_after_vdd, low_vdd_cal) stay within 18 mV of 1.2 V.

The runs vdd_after_en.slow_cold.50p, vdd_ramp_slow.slow_cold.50p,
vddl_absent.fast_hot.50p, vddl_dip.typical.50p, vref_after_vdd.typical.50p and
en_pulse_cal.typical.50p were made with the bias before its switched
start-up pull-up (a short PMOS now switches the long pull-up devices), which
changed nothing else. Every other run used the switched pull-up.

Failures
--------

Start-up overshoot after VDD comes up with the buffer off
   vdd_after_en reached 3.071 V at typical and 2.840 V at slow_cold, 0.8 to
   0.9 us after PWREN rose. vdd_ramp_slow reached 2.795 V at slow_cold and
   vddl_after_vdd 3.064 V at typical. The buffer alone (buffer_vdd_late)
   reached 2.62 to 3.07 V at all four corners. While PWREN is low nothing
   holds the buffer's PMOS mirror node ``xbuf.pb`` or the folded nodes
   ``trimp`` and ``trimn``. xoffl turns xp3 and xp4 off, and the sinks, the
   tail and the trim currents are off. After VDD has come up they stay near
   VSS (pb 0.04 to 0.10 V). When PWREN rises, the output PMOS gate ``gp``
   follows pb through the cascode xp6 (1.09 V at slow_cold, against 1.79 V
   from a settled start), so xpo turns fully on and VOUT runs towards VDD
   before the loop takes over. The calibration and channel decks start from
   the operating point, where leakage has set pb to 1.8 to 3.6 V, which is
   why their overshoot rows pass while this case fails.

Restart overshoot after a short power-down
   en_pulse_cal reached 1.581 V at typical and 1.863 V at slow_cold, 0.8 us
   after PWREN rose again at 24.5 us. After its 0.5 us pulse en_pulse_ready
   reached 2.636 V at typical with 50 pF and 2.781 V at slow_cold with
   200 pF. The buffer alone (buffer_restart) reached 1.590 V at
   typical and stayed at 1.200 V at fast_hot and slow_hot. With the bias
   before its switched pull-up it also reached 1.847 V at slow_cold and
   1.923 V at slow_cold with 200 pF (those runs were overwritten since).
   When PWREN falls, the pull-down empties VOUT within about 0.2 us, and the
   Miller capacitors xcc1 (VOUT to pb) and xcc2 (VOUT to trimn) carry the step
   into the floating nodes: pb falls from 2.87 to 1.71 V at typical and stays
   there until PWREN returns. The restart then overshoots by the same path as
   above. The pull-down itself works: VOUT was 35 uV (16 uV at 200 pF) when
   PWREN rose again in en_pulse_ready.

   Both overshoots come from the buffer (``spice/buffer.spice``). Giving pa,
   pb, trimp and trimn a defined level while ENH is low (pa and pb to VDD,
   trimp and trimn to VSS, as xoffl and xoffg do for their nodes), or holding
   VOUT with the pull-down until the bias has settled, is the likely fix.
   Neither change has been tried here. The two buffer decks show the effect
   of a change in about 10 s each.

Operating point with VDDL absent
   With VDD up and VDDL at zero the channel's operating point does not
   converge at typical (op_vddl_absent). Gmin stepping, source stepping and
   the transient operating point all fail, and every node voltage ends as
   nan, so the run does not show which node stops it. At fast_hot the same
   deck converges (VOUT 2 uV, VREF current 40.9 uA). An operating point of a
   system that brings VDD up before VDDL meets the same failure, which is why
   vddl_after_vdd starts with both supplies at zero.

Transient stops after a VDDL dip
   In vddl_dip at typical, SUPOK fell during the dip (4.5 uV) and rose again
   at 22.4 us, and PWREN rose at 24.5 us. At that moment the transient
   stopped with a time step too small (1.25e-19 s) on node
   ``xdut.xmon.vddokb`` in the supply monitor, so the second calibration was
   not simulated. The cause is not found yet. Note also that ready was still
   low at 11 to 12 us, so in this run the dip did not come after ready as
   planned. The draw left the reset synchroniser at 10, which shifts a 0 to
   its output at the first clock edge and resets the logic, so calibration
   started from the beginning. The deck needs its dip moved after the first
   ready (about 55 us), which makes the run about twice as long.

Buffer restart stops at the EN edge at slow_cold
   With the switched start-up of the bias, buffer_restart at slow_cold (50 and
   200 pF) stopped at 23.5 us, the EN edge of the restart, with a time step
   too small on node ``enh``. The same deck with the earlier bias ran to the
   end. The cause is not found yet.

Selects counted near VDD = 0
   vddl_after_vdd at typical printed ``taps_max`` 32. The count compares each
   select with half of VDD over the whole run, including the start of the VDD
   ramp, where that is no threshold. The reference current never exceeded
   44.3 uA (at 43.5 us, during the searches), against 37.5 uA for the string
   alone and about 1.4 mA for two joined taps, so no taps were joined. The
   deck now counts the selects only once VDD is above 1.5 V, and the run has
   to be repeated for a valid ``taps_max``.

Runs not made
-------------

A whole-channel run costs 14 to 26 CPU minutes on this machine, so the list
below was not run in the time available. Each stays in ``sequence/run.py``,
and ``make sequence`` fails until it has a result. Once the buffer is
changed, rerun vdd_after_en, vdd_ramp_slow, en_pulse_cal and en_pulse_ready
first, with the 10 and 200 pF loads.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Corner
     - Load
   * - vdd_after_en
     - slow_cold
     - 10 pF
   * - vdd_after_en
     - slow_cold
     - 200 pF
   * - vdd_ramp_slow
     - typical
     - 50 pF
   * - vdd_ramp_slow
     - slow_cold
     - 10 pF
   * - vdd_ramp_slow
     - slow_cold
     - 200 pF
   * - op_vddl_absent
     - slow_cold
     - 50 pF
   * - vddl_after_vdd
     - slow_cold
     - 10 pF
   * - vddl_after_vdd
     - slow_cold
     - 50 pF
   * - vddl_after_vdd
     - slow_cold
     - 200 pF
   * - vddl_dip
     - slow_cold
     - 50 pF
   * - vref_after_vdd
     - slow_cold
     - 10 pF
   * - vref_after_vdd
     - slow_cold
     - 50 pF
   * - vref_after_vdd
     - slow_cold
     - 200 pF
   * - en_pulse_ready
     - typical
     - 200 pF
   * - en_pulse_ready
     - slow_cold
     - 50 pF
   * - low_vdd_cal
     - typical
     - 50 pF
