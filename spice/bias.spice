* regtap bias

.subckt bias vdd vss enh enhb ibuf itrim icmp

* beta multiplier core
* 50/2 diode against 400/2: near weak inversion at 2.5 uA, so the current is about nUt ln8 / R
xn1 g1 g1 vss vss sg13_hv_nmos w=50u l=2u ng=5
xn2 pg g1 nr vss sg13_hv_nmos w=400u l=2u ng=40
* rppd 1/108: about 28 kohm for 2.5 uA
xr nr vss vss rppd w=1u l=108u
* 10/4: long PMOS mirror keeps the core current flat against VDD
xp1 g1 pg vdd vdd sg13_hv_pmos w=10u l=4u ng=2
xp2 pg pg vdd vdd sg13_hv_pmos w=10u l=4u ng=2

* output sinks
* 100/2: twice the diode, 5 uA each
xoutbuf ibuf g1 vss vss sg13_hv_nmos w=100u l=2u ng=10
xouttrim itrim g1 vss vss sg13_hv_nmos w=100u l=2u ng=10
xoutcmp icmp g1 vss vss sg13_hv_nmos w=100u l=2u ng=10

* start-up
* two 0.5/50 in series: a few hundred nA of pull-up while enabled
* Switch the pull-up with a 0.5/4 PMOS and keep the long gates at VSS. With the long gates on ENHB,
* their channel charge reached the kick node within the EN edge and stopped the transient at ss, -40 C above 3.0 V.
* A 0.5/0.4 switch moved the stop to the op testbench at fast_hot.
xsupsw suptop enhb vdd vdd sg13_hv_pmos w=0.5u l=4u
xsup1 kicktop vss suptop vdd sg13_hv_pmos w=0.5u l=50u
xsup2 kick vss kicktop vdd sg13_hv_pmos w=0.5u l=50u
* 50/2 sense overpowers the pull-up once the core runs
xsense kick g1 vss vss sg13_hv_nmos w=50u l=2u ng=5
xkick pg kick vss vss sg13_hv_nmos w=0.5u l=4u
xkickoff kick enhb vss vss sg13_hv_nmos w=1u l=0.5u
* 40 fF on the kick node: without it the transient stalls on this node at the EN edge
xckick kick vss cap_cmim w=5u l=5u

* power-down
xpdp pg enh vdd vdd sg13_hv_pmos w=1u l=0.5u
xpdn g1 enhb vss vss sg13_hv_nmos w=1u l=0.5u

.ends bias
