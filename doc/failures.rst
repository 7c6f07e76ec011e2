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
   The operating point of the whole channel did not converge, and the
   transient fallback stopped with a time step too small at the reference
   input. The transient benches now power the chip up from zero (supplies
   ramped in 2 us, ``uic``), as the part itself is powered up.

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
