* regtap bias

* pin    dir     function
* vdd    supply  3.0 to 3.6 V
* vss    supply  ground
* enh    in      enable, VDD level, high runs the bias
* ibuf   out     5 uA sink for the buffer
* itrim  out     5 uA sink for the trim DAC, held at VDD while disabled
* icmp   out     5 uA sink for the comparator

.subckt bias vdd vss enh ibuf itrim icmp

* invert the enable
* Take the complement from enh here, as the buffer and comparator do. A complement from
* the shifter is held high only by its weak latch PMOS, which gmin stepping overpowers
* near 1 uS, and the bias then started abruptly and failed the operating point.
xenp enb enh vdd vdd sg13_hv_pmos w=1u l=0.5u
xenn enb enh vss vss sg13_hv_nmos w=1u l=0.5u

* beta multiplier core
* 50/2 diode against 400/2: near weak inversion at 2.5 uA, so the current is about nUt ln8 / R
xn1 g1 g1 vss vss sg13_hv_nmos w=50u l=2u ng=5
xn2 pgc g1 nr vss sg13_hv_nmos w=400u l=2u ng=40
* 20/1 cascode keeps the drain capacitance of the 400/2 off pg. Without it, pg lagged
* VDD above a few kHz, so the core current followed VDD at 100 kHz.
xn2c pg vcas pgc vss sg13_hv_nmos w=20u l=1u ng=2
* rppd 1/105: about 27 kohm for 2.3 uA at typical
xr nr vss vss rppd w=1u l=105u
* 10/4: long PMOS mirror keeps the core current flat against VDD
xp1 g1 pg vdd vdd sg13_hv_pmos w=10u l=4u ng=2
xp2 pg pg vdd vdd sg13_hv_pmos w=10u l=4u ng=2

* cascode bias
* 10/4 copy of xp2 into a 1/4 diode: about 1.05 V, which leaves 0.22 V or more across xn2 and the sinks
xp3 vcas pg vdd vdd sg13_hv_pmos w=10u l=4u ng=2
xncas vcas vcas vss vss sg13_hv_nmos w=1u l=4u

* output sinks
* The outputs sit one PMOS diode below VDD, so the sinks are cascoded to hold their current.
* 120/2: 2.4 times the diode for 5.3 uA each at typical, as before the cascodes.
* At 0.25 V the sinks run slightly below the diode, where at 2 V they ran 13 % above it.
xoutbuf cbuf g1 vss vss sg13_hv_nmos w=120u l=2u ng=12
xouttrim ctrim g1 vss vss sg13_hv_nmos w=120u l=2u ng=12
xoutcmp ccmp g1 vss vss sg13_hv_nmos w=120u l=2u ng=12
* 20/1 cascodes, as on xn2: near weak inversion at 5 uA, so their Vgs stays small
xcasbuf ibuf vcas cbuf vss sg13_hv_nmos w=20u l=1u ng=2
xcastrim itrim vcas ctrim vss sg13_hv_nmos w=20u l=1u ng=2
xcascmp icmp vcas ccmp vss sg13_hv_nmos w=20u l=1u ng=2

* start-up
* two 0.5/50 in series: a few hundred nA of pull-up while enabled
* Switch the pull-up with a 0.5/4 PMOS and keep the long gates at VSS. With the long gates on ENHB,
* their channel charge reached the kick node within the EN edge and stopped the transient at ss, -40 C above 3.0 V.
* A 0.5/0.4 switch moved the stop to the op testbench at fast_hot.
xsupsw suptop enb vdd vdd sg13_hv_pmos w=0.5u l=4u
xsup1 kicktop vss suptop vdd sg13_hv_pmos w=0.5u l=50u
xsup2 kick vss kicktop vdd sg13_hv_pmos w=0.5u l=50u
* 50/2 sense overpowers the pull-up once the core runs
xsense kick g1 vss vss sg13_hv_nmos w=50u l=2u ng=5
xkick pg kick vss vss sg13_hv_nmos w=0.5u l=4u
xkickoff kick enb vss vss sg13_hv_nmos w=1u l=0.5u
* 40 fF on the kick node: without it the transient stalls on this node at the EN edge
xckick kick vss cap_cmim w=5u l=5u

* power-down
xpdp pg enh vdd vdd sg13_hv_pmos w=1u l=0.5u
xpdn g1 enb vss vss sg13_hv_nmos w=1u l=0.5u
* 1/0.5 as on g1: empties the cascode bias, so no cascode conducts while disabled
xpdcas vcas enb vss vss sg13_hv_nmos w=1u l=0.5u

* park the start-up stack at VSS and the trim DAC's bias line at VDD
* 0.3/2: about 4 pA off at fast_hot against the few hundred nA of the pull-up
xoffsup suptop enb vss vss sg13_hv_nmos w=0.3u l=2u
xoffkick kicktop enb vss vss sg13_hv_nmos w=0.3u l=2u
* 0.3/2: under 10 pA off at fast_hot against the 5 uA of the trim reference
xofftrim itrim enh vdd vdd sg13_hv_pmos w=0.3u l=2u

.ends bias
