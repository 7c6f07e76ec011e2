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
   transient fallback ran for over five minutes. With the logic in d_cosim it
   is also solved again at every logic change. The whole-channel transients now
   start from zero (``uic``) with VDD ramped in 2 us. The DC testbenches (dnl,
   noise) drive the analog path alone, string, buffer, feedback, trim DAC and
   bias, which converges.

Supply ramp stalls on the reference node
   With VREF or VDDL ramped together with VDD, the transient stopped with a
   time step too small on node vref at some corners (VDD near 1.1 to 1.25 V,
   or during the VDDL ramp). The testbenches hold VREF and VDDL from the start
   and ramp VDD alone. The cause is not found yet, so VREF and VDDL rising
   with or after VDD stay on the list for the power-sequencing runs.

Slow code sweep for DNL
   Sixty-three operating points with a reset between them took 8 minutes. The
   code is now a voltage that behavioural sources decode into the switch
   controls, and one DC sweep of all 1024 codes takes under a minute. A first
   decode with ``==`` in the behavioural sources selected no segment for some
   codes, so the coarse decode compares against the segment's window.

Buffer
------

Slew too low for the bandwidth
   With an undegenerated input pair, 0.5 MHz of loop bandwidth needed about
   23 pF of compensation and the slew rate was 0.43 V/us. An 11 kohm rhigh
   resistor in each source lowers gm1 to about 50 uS, so 2 x 1.7 pF serve and
   the slew rate is 2.25 V/us or more.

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
   The last step at slow_cold is -0.16 mV. At code 63 the unit reference node
   loses about 4 nA and every unit falls 1.7 %. With ideal sources on the
   folded nodes the DAC is exact, so the fault needs the buffer attached. Its
   cause is not found, and it stays open.

Bias
----

Start-up pull-up too strong, sense too weak
   A 0.5/20 pull-up drew 0.9 uA, and at slow_cold the 10/2 sense device could
   not hold the kick node low. Two 0.5/50 pull-ups in series and a 50/2 sense
   device fix both.

Transient stalled on the kick node
   The EN edge at slow_cold stopped with a time step too small on the kick
   node. 40 fF of MIM on that node fixed it.

Comparator
----------

Low preamp gain and high noise
   The first cut had a gain of 3.0 and 392 uV of noise. Its 10/2 pair was in
   moderate inversion and its 1/8 loads had too much gm. A 20/1 pair in weak
   inversion, 0.5/10 loads and 150 fF of MIM on each preamp output give a gain
   of 7.8 and 70 to 96 uV over the corners.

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
