Design failures
===============

Each failure met while the design was built is kept here with its cause and
its fix.

Channel and logic
-----------------

Logic outputs scrambled in d_cosim
   The 49-bit output vector of the cosim wrapper reached ngspice with its bits
   misplaced and the top 17 bits stuck. d_cosim with Icarus mishandles a vector
   wider than 32 bits. The wrapper now has two output ports, the coarse select
   (32 bits) and the rest (17 bits). In the deck they form one XSPICE output
   group of 49 nodes, each port listed MSB first. A first try with two XSPICE
   groups put the second one among the inouts, and ngspice warned of
   mismatched counts. ``tests/test_cosim.py`` guards the order.

Unknown clock edges from the input bridge
   With ``in_low`` and ``in_high`` apart, the adc_bridge gave an unknown level
   during every clock edge, and the logic took some of them as edges. Both
   thresholds are now set to half of VDDL.

Whole-chip operating point fails
   The operating point of the whole channel did not converge, and its
   transient fallback ran for over five minutes, so the first cut started
   every whole-channel transient from zero (``uic``) with VDD ramped in 2 us.
   KLU reported a singular matrix at its first iteration, on the node between
   two series NMOS that are both off in the supply monitor's NAND, and with
   PWREN low every gmin and source stepping failed on the floating nodes of
   the powered-down bias, buffer and comparator. For a while ``rshunt=1e12``
   in the sign-off options put 1 Tohm from every node to ground, which an
   integrator's operating point of a regulator does not have. It is gone.
   Every node now has a DC path with PWREN low: small power-down switches
   park the buffer's folded nodes, mirror, cascode and class-AB bias stacks,
   the comparator's bias, preamp and latch tail, and the bias's start-up
   stack, and a PMOS pulls each inner node of the monitor's NAND stack up
   while the NMOS below it is off. The comparator's output latch is cleared
   while the comparator is disabled. The ``op`` bench finds both operating
   points by ``op`` with the transient fallback switched off
   (``optran 1 1 1 0 10u 0``), and both converge by dynamic gmin stepping
   at every corner.

Powered-down operating point left an island at 2.19 V
   Without rshunt the buffer's folded nodes, tail, source nodes and the trim
   bits formed one island with no DC path, which leakage left at 2.19 V. The
   transient fallback then ended in a state that drew 9.9 uA from VDD against
   2.7 uA at the true operating point. The power-down switches above fix it.

Powered-up operating point failed at slow_cold and slow_hot
   With the power-down switches in, gmin and source stepping failed for the
   powered-up operating point at slow_cold and slow_hot (Sparse got through
   at slow_cold in 650 s). The bias took its inverted enable from the PWREN
   shifter, whose high side is held only by the 0.3/4 latch PMOS. gmin
   stepping overpowered it near 1.3 uS, so the bias stayed off and then
   started abruptly. The bias now inverts ENH itself, as the buffer and the
   comparator do. A shifter with the true output only for PWREN then failed
   the powered-down operating point at fast_hot, singular on the buffer's
   lo node, so PWREN keeps the shifter with both outputs and leaves the
   complement unused.

Calibration operating points failed under KLU
   In the CI run of b0a86c6 the calibration deck's operating point fell back
   to a transient for four mismatch samples under KLU, and for sample 7 at
   slow_cold and sample 8 at typical that transient failed too. On Sparse
   every sample converged by dynamic gmin stepping, but a slow_cold sample's
   transient had not finished after 60 minutes (CI run of 34cd708), so
   Sparse could not stay. The cause: d_cosim's outputs are all low at the
   operating point, so no coarse tap was selected, and the fine string, the
   tree and the DAC node (the buffer's input gate) had no DC path but switch
   leakage; they sat at 0.367 V in slow_cold sample 1 on Sparse. The same
   state occurs in silicon while VDDL is down. A 1 Gohm test resistor from
   the DAC node to VSS alone made typical sample 8 converge under KLU.
   Fix: a 0.3/2 NMOS in the buffer pulls the DAC node to VSS while the buffer
   is disabled, and the logic's reset parks the string at code 0, whose tap
   is VSS, so that the pull draws nothing from VREF while the logic is held
   in reset with VDDL up; the Wait state loads midscale at its first edge.
   With it the operating points of 28 samples (all but slow_hot samples 5 to
   8, whose decks were not at hand) converged under KLU: 25 by dynamic gmin
   stepping, and typical 6 and 8 and fast_hot 8 through the transient
   fallback, which now finishes. KLU has no absolute pivot tolerance and
   reports a singular matrix during gmin stepping where Sparse does not
   (SuiteSparse issue "Addition of Absolute Pivot Tolerance for ngspice");
   that remainder is listed as op_fallback. Full calibration runs of six
   samples under KLU (typical 6 and 8, fast_hot 8, slow_cold 1 and 7,
   slow_hot 5) met both rows: error after calibration 0.113 to 0.250 LSB,
   highest VOUT 1.218 to 1.232 V, about 255 to 310 CPU seconds each. The trim
   deck's operating point converges under KLU at all four corners too.

Operating points lost after small netlist changes
   The CI run of d136623 lost three operating points that had converged
   before: the dnl deck and the model's held deck at typical (powered up,
   singular on the buffer's xn2) and the op bench at slow_hot (powered down,
   singular on the trim DAC's switch xsn0). Only the DAC node's pull and the
   netlist order had changed. A later run found the channel's operating point
   lost when wire capacitors were listed ahead of the blocks, with the same
   equations. KLU has no absolute pivot tolerance (SuiteSparse issue
   "Addition of Absolute Pivot Tolerance for ngspice"), so which operating
   point fails moves with the order of the matrix. Two changes fix it. The
   trim DAC has an enable of its own now, and while disabled it parks its
   diode nodes and every bit node at a rail (0.3/2 switches), where they had
   only leakage. The decks on KLU step gmin by a factor of 3 instead of 10
   (gminfactor=3). An operating-point check of 61 runs taken from the CI
   decks (op, dnl, settle, channel, trim at four corners, supply, the
   model's held deck, 32 calibration samples) then found 60 by dynamic gmin
   stepping and calibration sample 4 at fast_hot through the transient
   fallback, which finished. With the trim DAC change alone, five needed the
   fallback and one of them failed (calibration sample 1 at typical).
   After the supply-rejection changes the same check found 56 by gmin
   stepping and five through the fallback, all of which finished. Power-down
   pulls on the bias block's four cascode sources (pgc, cbuf, ctrim, ccmp),
   which only leakage holds while the bias is disabled, then lost the op
   bench's operating point at slow_hot and that of calibration sample 1 at
   slow_cold, so they were left out and those nodes stay listed.

Offset samples stopped at a strobe edge
   In the CI run without rshunt, typical mismatch samples 5 and 6 of the
   offset bench stopped at 7.001 us, 1 ns into a strobe edge, with a time
   step too small on vdd. With backward Euler (maxord 1) all eight typical
   samples run, and the six that ran before give the same offsets to the
   last digit, at about 35 s a sample against 12 s. The offset bench
   integrates with backward Euler.

Comparator drew 24 uA while disabled
   The first power-down switch on the strobe stack pulled nck to VSS, and a
   high strobe then joined it to clkn, which the gate's PMOS holds high while
   the comparator is disabled. nck is pulled to VDD instead, and the off
   current is back under 1 nA.

Supply ramp stalls on the reference node
   With VREF or VDDL ramped together with VDD, the first cut's transient
   stopped with a time step too small on node vref at some corners, when it
   started from zero under uic. Started from the operating point, the
   sequencing run with VREF rising 2 us after VDD passes at typical
   (vref_after_vdd, before the buffer's output hold).

Operating point with VDDL absent
   With VDD up and VDDL at zero the operating point of the channel does not
   converge at typical (every node ends as nan), although it converges at
   fast_hot. It is not found yet which node fails, and it stays listed.
   Rerun at typical with the DAC node's power-down pull (above): it still
   fails, first singular on the supply monitor's divider (div45), and the
   transient fallback ends with no data.

VDDL dip run stopped on the monitor
   In the sequencing run that dips VDDL to 0.4 V with randomised flops, the
   transient stopped with a time step too small on the supply monitor's
   vddokb, as PWREN rose again. The cause is not found, and it stays listed.

Slow code sweep for DNL
   Sixty-three operating points with a reset between them took 8 minutes. The
   first cut's DC sweep instead drove the tap, tree and trim gates from
   behavioural sources, which stood in for the level shifters. With the
   shifters in the path, every DC point where a shifter flips fell back to
   gmin stepping (about 3,000 iterations, 30 s a point), although the shifters
   and the string alone, and the buffer alone, each swept in a few seconds.
   Neither KLU, pivrel=0.1, gmin=1e-10 nor 500 iterations a point removed the
   fallback. The dnl bench is now a transient from the operating point that
   holds each of the 63 codes for 5 us and reads VOUT at the end of each hold.
   At typical it agrees with a DC sweep of the analog path within 0.0003 LSB
   at boundary 1 (scratch runs at typical). It costs about 150 timepoints a
   code, so a run of it takes longer than a run of the channel bench.

Time-step stops named vref_in
   With ``.options klu reltol=1e-3`` the dnl deck at typical stopped with a
   time step too small, trouble with node vref_in, 3 ns after an edge where
   all five fine inputs rise together (80 us with the extracted string,
   20 us with the schematic one). The same message stopped the deck with
   50 ns input edges at the sign-off tolerances (5.015 us), the crossed
   ff/wcs run and calibration sample 2 before xtrtol 5. These runs were
   made on scratch copies of the deck at typical, and three attempts at the
   cause were recorded.

   The first attempt cut the circuit down. The stop stays with the
   comparator removed, with the supply monitor removed, with every kit
   resistor replaced by an ideal one and with the MIM capacitors replaced by
   plain ones. The string with its tap switches and tree and the five fine
   shifters, with the selects held on segment 2 and no buffer, stops at the
   first rising edge (10.0031 us, 4 s). With the fine shifters replaced by ideal sources, with
   only one of them real, or with their outputs buffered ideally into the
   tree, the run ends normally. vref_in is not involved: ngspice names the
   first node in its list that misses the convergence test, and vref_in is
   the first node that no source holds.

   The second attempt looked at the numerics. The last time point took
   1,010 Newton iterations while the step fell from about 1 ns to
   2.5e-18 s, so Newton fails at every step size, not the truncation-error
   control. At the stop the shifters have only begun to flip (nodea 3.3 to
   3.0 V in the last step) and the tree is still at rest. Sparse or KLU,
   Gear or trapezoidal, 100 iterations a point, gmin 1e-10, abstol and
   vntol all stop at the same edge. Switching off the MOS model's gate
   current, impact ionisation, junctions or gate resistance also stops there,
   so no one model term carries it. Backward Euler (maxord 1) never stopped:
   the cut-down deck, the whole deck with the schematic and the extracted
   string at KLU and reltol 1e-3, and the 50 ns edges at the sign-off
   tolerances all ran to the end, so the stop belongs to the second-order
   formulas at a regenerative flip. Backward Euler is no saving, because the
   whole deck took 470 to 610 s with it at reltol 1e-3, and 2,520 s with the
   50 ns edges, against 455 s with Gear and reltol 1e-4.

   The third attempt changed the circuit. The fine shifters' outputs are
   skewed by about 6 ns, because the weak latch PMOS sets the slow edge, and
   the gate charge of the whole tree kicks the fine taps and the DAC node by
   +0.62 and -0.64 V (cut-down deck, edge at 5 us), below VSS. 30 fF of
   estimated wiring on each FINEH and FINEHB line, both outputs taken from
   one latch node, and output devices of 2 um length each moved the stop
   (to between 40 and 190 us) but none removed it. cshunt 1e-15 let the
   extracted deck finish and stopped the schematic one at 50 us. Small capacitors on the shifters' inner
   nodes, the tree or the fine inputs each let the cut-down deck finish, so
   any change to the trajectory can move the stop, and none of them is a
   cure.

   No device term or node was found to carry the stop, so the decks keep
   the tolerances at which they have never stopped: reltol 1e-4, 5 ns code
   edges and xtrtol 5 in the calibration deck. The calibration deck was
   also run with KLU and reltol 1e-3 on all 32 samples. It took half the
   time (132 s against 265 s at typical, nominal), but 12 samples stopped
   the same way between 8.6 and 15 us, while the buffer comes up (4 of 8 at
   typical, 6 at slow_cold, 1 each at fast_hot and slow_hot). With
   backward Euler at reltol 1e-3 two typical samples, one of them a sample
   that had stopped, ran through with the same trim decisions, but in 335
   to 342 s. KLU alone gave the same figures and is used, and the item stays
   listed (``crossed_dnl_stop``).

   The kick on the fine taps is a glitch of the design and not a numerical
   effect. VOUT overshoots its new value by up to 0.9 LSB after a fine code
   change (scratch run of the dnl deck over its first three code changes,
   extracted string, typical).

Measures that read zero
   ``meas avg`` over a window that held no timepoint returned 0 instead of
   failing. The held-code benches (dnl, trim) use ``find ... at=`` at the end
   of each hold.

Bench loads lighter than the circuit
   The shifter bench loaded SEL with one 8/0.45 gate and 20 fF, where a SEL
   drives both gates of a tap-switch pair and FINE0 sixteen 2/0.45 tree
   gates, and the string bench put 1 Gohm from the DAC node to ground, which
   no circuit has. The shifter bench now loads its outputs as FINE0 and a
   SEL, with the extracted wiring of the string, and the string bench loads
   the DAC node with the buffer's input gate and its power-down pull. The
   channel carries estimated Metal3 wiring on DAC, TRIMP, TRIMN, the VOUT
   wire to the comparator and the three bias lines. Listed ahead of the
   blocks, those capacitors renumbered the nets, and under KLU the channel's
   operating point at typical was lost with the same equations, so they
   follow the instances.

Trim sweep stalled on the DAC node
   A trim sweep of the buffer driven from a 300 kohm Thevenin source stopped
   with a time step too small on node dac at a trim edge, with and without
   200 fF on the node, in Gear and in trapezoidal integration. The trim bench
   now runs on the whole channel at midscale, through the carries of the seven
   bits.

Buffer
------

VOUT overshoot at power-up
   When PWREN rose, the input pair's tail, mirrored from ibias, conducted
   before the folded-cascode sinks on nbias had charged their long gates. Both
   folded nodes rose to VDD, the class-AB stage turned its PMOS fully on, and
   VOUT overshot to 2.80 V for about 0.8 us at slow_cold. The tail is now
   mirrored from a copy of nbias through its own PMOS diode, so it cannot
   conduct before the sinks do, and an NMOS of about 1 kohm pulls VOUT to VSS
   while PWREN is low.

Overshoot with VDD rising after EN, and after a short EN pulse
   The sequencing runs found the same path from a different start. With VDD
   rising while PWREN was low, nothing held the folded-cascode nodes and
   pb, and they settled at 0.04 to 0.10 V. When PWREN rose, gp followed pb
   through the PMOS cascode, the output PMOS turned fully on and VOUT reached
   2.6 to 3.1 V. After a short EN pulse the Miller capacitors pulled pb from
   2.87 to 1.71 V, and VOUT reached 1.59 V at restart (typical). The
   benches that start from the operating point never saw it, because there
   leakage leaves pb near VDD. The output stage is now held off, with gp at
   VDD and VOUT pulled to VSS, until a node discharged by a copy of the sink
   bias into 0.5 pF releases it, 4 to 7 us after the bias is up. The
   buffer-alone sequencing runs then give at most 1.230 V at first power-up
   and 1.207 V at restart over the four corners (``make sequence``,
   schematic).

Slew too low for the bandwidth
   With an undegenerated input pair, 0.5 MHz of loop bandwidth needed about
   23 pF of compensation and the slew rate was 0.43 V/us. An 11 kohm rhigh
   resistor in each source lowers gm1 to about 50 uS, so 2 x 1.7 pF serve and
   the slew rate is 2.25 V/us or more.

Supply rejection 21 dB at 100 kHz
   With VDD as the AC source at code 528 the channel passed VDD to VOUT at
   61 dB down at 1 kHz and 21 dB at 100 kHz (typical), 58 and 18 dB at
   slow_cold, falling with the loop gain. A block deck (bias, trim DAC at
   code 64, buffer, feedback, the DAC node fed through 300 kohm, 50 pF) and a
   whole-channel deck with the schematic string found three paths, each
   opened in turn:

   - Miller capacitor xcc1 (1.7 pF) returned to pb, which follows VDD, so the
     loop had to cancel jwCc1 vdd through the input pair. With both Miller
     capacitors on the folded node trimn, whose sink is referred to VSS, the
     block deck gave 79.0 / 34.1 dB at 1 / 100 kHz at slow_cold, from
     61.4 / 21.5. Returning xcc1 to trimp instead gave -25 deg of phase
     margin, because its current reaches gp through the mirror with the wrong
     sign. The compensation that stays is 0.1 pF on pb and 3.0 pF on trimn
     (next entry).
   - The bias block's output currents followed VDD at 100 kHz. The core's
     gate line pg lagged VDD through the drain capacitance of the 400/2
     device xn2, and the three output sinks sat one PMOS diode below VDD. A
     capacitor from pg to VDD or from g1 to VSS changed nothing. xn2 and the
     sinks are now cascoded from vcas, a PMOS copy of the core current into
     a 1/4 diode (about 1.05 V), and the sinks went from 100/2 to 120/2 and
     the core resistor from 108 to 105 um to restore 5.3 uA at typical
     (block deck at slow_cold: 96.6 / 54.2 dB).
   - The fine tree's on switches couple their gates, which sat on VDD, into
     the DAC node, ahead of the loop (whole channel at slow_cold with the two
     fixes above: 66.7 / 26.8 dB). The fine shifters now run from vtree, VDD
     through 2 Mohm with 10 pF to VSS and a PMOS diode that holds vtree
     within a threshold of VDD when the code toggles often (67.0 / 54.0 dB
     at slow_cold, 73.1 / 51.3 dB at fast_hot). With 1 Mohm in place of
     2 Mohm the whole-channel operating point did not converge on Sparse, so
     that value was not pursued.

   With the compensation that stays (next entry) the whole-channel deck
   gives 66.2 / 43.7 dB at slow_cold. The op bench now prints the rejection
   from VDD and VDDL at code 528 and the ripple at VOUT with 100 mV peak to
   peak of 100 kHz on VDD, with rows on the first two.

Power-up overshoot with no Miller capacitor on pb
   With both Miller capacitors on trimn the CI run of a3c129d failed
   calibration_overshoot and channel_overshoot: VOUT reached 1.548 V at
   slow_hot (calibration sample 6) and 1.502 V in the channel bench at
   slow_hot, against 1.25 V. When the output hold released, gp had no fast
   feedback from VOUT, fell to 1.6 V, and VOUT rose by 1.5 V in 100 ns. The
   run of the same sample with xcc1 back on pb peaked at 1.200 V, and the
   bias cascodes and the filtered tree supply made no difference (1.496 and
   1.548 V with either removed). Three ways were tried on that sample, with
   the rejection from the whole-channel deck (schematic string) at slow_cold:

   - A capacitor from gp to VDD of 1, 2 or 5 pF: 1.206, 1.214 and 1.340 V,
     55.5 dB at 100 kHz with 2 pF, but a phase margin of 42 deg at fast_hot
     with 200 pF and VOUT at 0.075 V.
   - A plain Miller capacitor from VOUT to gp of 0.3 or 0.9 pF beside the
     two on trimn: 1.202 and 1.204 V, but 35.9 and 27.3 dB at 100 kHz.
   - A small xcc1 on pb with a larger xcc2 on trimn: 0.4 pF with 1.7 pF gave
     1.260 V and 33.0 dB. With 3.0 pF on trimn, 0.21, 0.15 and 0.1 pF on pb
     gave 38.3, 40.8 and 43.7 dB at 100 kHz and 1.200 V (samples 3 and 6 at
     slow_hot, 8 at fast_hot). With 0.1 pF the smallest phase margin over
     the loop bench's 36 cases is 56.0 deg (fast_hot, 200 pF, VOUT
     0.075 V), so 0.1 pF and 3.0 pF were kept.

Folded cascode at the edge of saturation when hot
   A scratch deck that reads vds and vdss (the PSP instances' Vdsat) of the
   input pair, the folded cascode, the floating source and the class-AB
   control at codes 32, 528 and 1023 found 8 mV of Vds - Vdsat on the PMOS
   cascode xp6 at fast_hot and code 32, and 20 mV on the NMOS sinks at
   slow_hot (schematic buffer with the extracted string, before the
   supply-rejection changes). xp4 and xp6 share the output PMOS's Vsg,
   0.55 V there, and the fixed drop across xrpc set xp4's Vds. A first cut
   made the PMOS mirror and cascodes 4x wider, matched xpcd to xp6's current
   density and shortened xrpc to 88 um, which gives the PMOS half 104 mV or
   more at every corner. The sinks' Vdsat of 0.3 V is set by the nbias
   diode's current density, so at fast_hot and code 32 the sinks and the
   input pair share about 112 mV; lengthening xrnc to 112 um left 39 mV on
   the pair (fast_hot) and 48 mV on the sinks (slow_hot). Wider xn3 and xn4,
   and xrnc at 101 um, each lost an operating point under KLU (op bench,
   settle bench). The cut was not merged and the row stays open: a full fix
   needs the nbias mirror at about a quarter of its current density.

Trim step moved 1.75x over the corners
   The step ran from 1.29 to 2.27 mV, because the pair current and the unit
   current are both proportional to temperature. With the source resistors in
   rhigh, whose fall with temperature tracks the rppd bias resistor, the step
   spans 1.06 to 1.19 mV.

Buffer noise 104 uV
   The 48/2 NMOS sinks and 20/2 PMOS sources added flicker noise, magnified by
   the low gm1. 36/8 sinks and 40/4 sources bring the buffer to 57 uV.

DC gain 69 dB at fast_hot
   With the folded nodes at 0.5 V the NMOS cascodes left saturation, because
   their gate sits near 0.58 V there. The folded nodes sit at 0.35 V now, with
   wider sinks and cascodes and 0.37 V across the PMOS sources.

Trim code 62 to 63 steps back at slow_cold
   In the first cut the last step at slow_cold was -0.16 mV. At code 63 the
   unit reference node lost about 4 nA and every unit fell 1.7 %. With ideal
   sources on the folded nodes the DAC was exact, so the fault needed the
   buffer attached. The trim DAC has since become seven bits, each one device
   of its units' total area, and the trim bench on the whole channel finds
   every half step at the carries, the top one (126 to 127) included, at
   0.52 mV or more at every corner. The first cut's cause was not found.

Calibration
-----------

Average biased half a step low
   Both searches keep a bit while VOUT is below VREF, so each ends half a step
   low, and the 6-bit average (A + B + 1) >> 1 landed on the lower end of the
   crossing's interval whenever A + B was even. A seventh trim bit of half a
   step is now loaded only by the average, which is A + B + 1 in half steps.

Calibration sample too slow
   One sample of the first cut took 458 s. Most of it came from the logic in
   d_cosim (its XSPICE devices lower trtol to 1), its transistor-level
   stdcell drivers and idle devices. The shifters lost their idle devices,
   xtrtol=7 restores the timestep control, and the calibration bench drives
   the shifters from the logic through 1 kohm instead of sg13g2_buf_1 cells.
   A sample now takes about 230 s. Every comparator strobe edge still costs
   about 100 timepoints. Raising trtol to 10 stopped a run with a time step
   too small on vref_in, so the default was kept.

Calibration sample stopped where the average is loaded
   Mismatch sample 2 at typical stopped with a time step too small at
   42.51 us, just after the clock edge that loads the average, and ngspice
   named no node. Three changes were run on that sample alone (scratch runs
   of the calibration bench at typical, samples 1 and 2). 1 nF instead of
   10 pF at vref_in stopped at the same time. 3 ns instead of 1 ns edges on
   the logic's output bridges ran it, as did xtrtol 5 instead of 7, each in
   about 300 s with the same figures (error after calibration 0.139 to
   0.180 LSB). The bench now uses xtrtol 5, which leaves the stimulus as it
   was and only tightens the time-step control.

Searches in the control block stopped the transient
   A calibration bench that ran the two searches in its control block,
   pausing the transient at each decision edge with ``stop when time =`` and
   altering the trim sources before ``resume``, passed nominal runs but
   stopped most mismatch samples with a time step too small on vref_in at a
   strobe edge after a resume. A later ``resume`` then silently started the
   run again from zero, so the bench now checks the time after every resume.
   Neither 10 pF at the reference pin, abstol, gmin, minbreak, trapezoidal
   integration, stepping the strobe at the pauses nor moving the pauses
   cured every case, while the same strobes without pauses never stopped.
   The calibration bench therefore runs regtap_ctrl in d_cosim, as the
   channel bench does.

Bias
----

Start-up stall at ss, -40 C and 3.6 V
   At the crossed corner of slow MOS, -40 C and VDD 3.6 V the start-up
   transient stopped with a time step too small within 1 ns of the EN edge.
   The start-up pull-up was two 0.5/50 PMOS with their gates on ENHB, so the
   EN edge formed two 25 um2 channels within nanoseconds. A 0.5/4 PMOS on
   ENHB now switches the pull-up, and the long devices keep their gates at
   VSS. A 0.5/0.4 switch stopped the op bench at fast_hot. Own row
   ``bias_startup_vmax``.

Start-up pull-up too strong, sense too weak
   A 0.5/20 pull-up drew 0.9 uA, and at slow_cold the 10/2 sense device could
   not hold the kick node low. Two 0.5/50 pull-ups in series and a 50/2 sense
   device fix both.

Transient stalled on the kick node
   The EN edge at slow_cold stopped with a time step too small on the kick
   node. 40 fF of MIM on that node fixed it.

Comparator
----------

Calibration runs stopped at a strobe
   In the sign-off run one calibration sample at slow_hot and one offset
   sample at slow_cold stopped with a time step too small just after a
   strobe edge. The comparator held its decision in a NOR pair, and the node
   between the series PMOS of each NOR floated while both were off and was
   kicked above VDD by every strobe. The decision is now held in a pair of
   weak inverters that the latch outputs set through their own inverters and
   PMOS pull-ups, so no node floats. A first version pulled the pair down
   straight from qa and qb. It loaded them by the held state and gave
   0.5 mV of hysteresis, which the inverters remove (0.02 mV of offset at
   typical, nominal). Both samples then finish.

Comparator testbench stopped at fs, -40 C
   The comparator testbench stopped on a strobe edge with the trouble on
   vdd, which it fed through 10 ohm with no decoupling. A node between the
   series PMOS of an SR-latch NOR floats while both are off. Changes to the
   latch left a failing case, and swapping the series order made the latch
   keep its old decision for inputs up to 1.5 mV. The comparator and offset
   testbenches now have 10 pF at each supply pin, as the monitor testbench
   has, and the run passed with the NOR latch. With the present latch the
   crossed run at fs, -40 C stops again, at 31.5 us on vdd, and stays listed.

Low preamp gain and high noise
   The first cut had a gain of 3.0 and 392 uV of noise. Its 10/2 pair was in
   moderate inversion and its 1/8 loads had too much gm. A 20/1 pair in weak
   inversion, 0.5/10 loads and 150 fF of MIM on each preamp output give a gain
   of 7.8 and 70 to 96 uV over the corners.

Preamp in triode on the bias block's current
   The comparator's rows are taken with an ideal 5 uA sink. With the bias
   block's icmp sink at slow_hot (7.96 uA), the tail sits at 2.256 V and the
   0.5/10 loads pull pa up to 2.194 V, so the 20/1 pair has 62 mV from
   source to drain. The preamp gain falls to 0.55 and the input noise rises
   to 504 uV against 200 uV (a deck of the comparator and bias schematics at
   slow_hot, not committed). Not fixed: the calibration's midscale row still
   holds, and ``comparator_bias`` stays in ``signoff/pending``.

MIM capacitors read as plain capacitors
   Instances named ``cpa`` and ``cdly`` were read by ngspice as C elements
   with an unknown parameter. They were renamed with an ``x`` prefix.

Supply monitor
--------------

VDDL detector too high
   A 0.3/10 NMOS tripped at 0.97 to 1.02 V. A 1.2/10 device trips at 0.70 to
   0.82 V.

Release delay too short at fast_hot
   With 180 fF the SUPOK release delay was 2.25 us at fast_hot. 230 fF gives
   2.8 to 7.1 us over the corners.

Falling threshold too close to 2.7 V
   With two divider units shorted for hysteresis the falling threshold was
   2.72 V on the ramp, and mismatch reached 2.70 V. One unit is shorted now,
   which gives 2.75 to 2.76 V.

Monitor testbench stalled
   The VDDL dip stopped with a time step too small behind bare 10 ohm supply
   feeds. The testbench has 10 pF of estimated decoupling on each supply.

Comparator testbench off-current wrong
   The ideal 5 uA bias reference was drawn from the measured VDD source, so the
   off-current read 5 uA. The reference is now fed from ground.

Measures failed on a second pass
   With a ``.control`` section, batch ngspice evaluated ``.meas param`` lines
   twice and the second pass failed. The control block ends with ``quit``.

Level-shifter corner deck ran at 3.3 V
   The deck's default ``.param vdd=3.3`` came after the header's 3.6 V. The
   script drops that default line.
