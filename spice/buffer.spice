* regtap output buffer

* pin    dir     function
* vdd    supply  3.0 to 3.6 V
* vss    supply  ground
* inp    in      DAC tap, 0 to 1.2 V
* inn    in      feedback, half of out
* out    out     buffered set point, 0 to 2.4 V, pulled to vss while disabled
* enh    in      enable, VDD level, high runs the buffer
* ibias  in      5 uA bias current, drawn by the bias block
* trimp  inout   folded node, takes the trim DAC's current
* trimn  inout   folded node, takes the trim DAC's current

.subckt buffer vdd vss inp inn out enh ibias trimp trimn

* enable inverter
xenp enb enh vdd vdd sg13_hv_pmos w=1u l=0.5u
xenn enb enh vss vss sg13_hv_nmos w=1u l=0.5u

* bias input and mirrors
* 20/2 per 5 uA: Vdsat under 0.2 V for the 0.3 V left to the folded-cascode sources
xpb ibias ibias vdd vdd sg13_hv_pmos w=20u l=2u ng=2
xpn nbias ibias vdd vdd sg13_hv_pmos w=20u l=2u ng=2
* 15/8 NMOS mirrors: long, so their flicker current stays small against gm1
xnb nbias nbias vss vss sg13_hv_nmos w=15u l=8u

* tail bias taken from the NMOS side
* The tail mirrors a copy of nbias, so it cannot conduct before the folded-cascode sinks do.
* A tail fed from ibias came up first, pulled both folded nodes to VDD and sent VOUT to 2.8 V.
* 15/8 against the nbias diode, 20/2 diode as the input mirror: 5 uA
xnt ptail nbias vss vss sg13_hv_nmos w=15u l=8u
xpt ptail ptail vdd vdd sg13_hv_pmos w=20u l=2u ng=2

* input pair, PMOS for a common mode down to VSS
* 48/2: 12 uA tail
xtail tail ptail vdd vdd sg13_hv_pmos w=48u l=2u ng=4
* 100/1: moderate inversion at 6 uA, large for offset and 1/f noise
xinp trimn inp sp tail sg13_hv_pmos w=100u l=1u ng=4
xinn trimp inn sn tail sg13_hv_pmos w=100u l=1u ng=4
* 11 kohm degeneration sets gm1 near 50 uS, so the slew keeps up with the loop bandwidth.
* It is rhigh because its fall with temperature against the rppd bias resistor holds the trim step within 12 % over the corners.
xrsp tail sp vss rhigh w=1u l=8u
xrsn tail sn vss rhigh w=1u l=8u

* folded cascode, NMOS half
* trimp and trimn are the folded nodes, so the trim currents add to the pair currents
* 36/8: 12 uA, pair half plus branch plus trim, Vdsat under 0.3 V at fast_hot
xn1 trimp nbias vss vss sg13_hv_nmos w=36u l=8u ng=2
xn2 trimn nbias vss vss sg13_hv_nmos w=36u l=8u ng=2
* 40/1 cascodes at 5 uA
xn3 lo vnc trimp vss sg13_hv_nmos w=40u l=1u ng=4
xn4 gn vnc trimn vss sg13_hv_nmos w=40u l=1u ng=4

* folded cascode, PMOS mirror half
* 40/4: long for low flicker current, wide for a low Vdsat
xp3 pa lh vdd vdd sg13_hv_pmos w=40u l=4u ng=4
xp4 pb lh vdd vdd sg13_hv_pmos w=40u l=4u ng=4
xp5 lh vpc pa vdd sg13_hv_pmos w=40u l=1u ng=4
xp6 gp vpc pb vdd sg13_hv_pmos w=40u l=1u ng=4

* floating source in the mirror branch, a copy of the class-AB pair
xfp lo vabp lh vdd sg13_hv_pmos w=10u l=1u
xfn lh vabn lo vss sg13_hv_nmos w=5u l=1u

* class-AB control
xabp gn vabp gp vdd sg13_hv_pmos w=10u l=1u
xabn gp vabn gn vss sg13_hv_nmos w=5u l=1u

* cascode bias
* rhigh 1/110, 150 kohm at 2.5 uA: 0.37 V across the PMOS current sources
* rhigh 1/103, 140 kohm: 0.35 V across the NMOS sinks, below the lowest gn
xpcs vpc nbias vss vss sg13_hv_nmos w=7.5u l=8u
xpcd vpc vpc pcs vdd sg13_hv_pmos w=20u l=1u ng=2
xrpc vdd pcs vss rhigh w=1u l=110u
xncs vnc ibias vdd vdd sg13_hv_pmos w=10u l=2u
xncd vnc vnc ncs vss sg13_hv_nmos w=20u l=1u ng=2
xrnc ncs vss vss rhigh w=1u l=103u

* class-AB bias stacks, 2.5 uA each
xabps vabp nbias vss vss sg13_hv_nmos w=7.5u l=8u
xr1 r1 r1 vdd vdd sg13_hv_pmos w=5u l=0.5u
xr2 vabp vabp r1 vdd sg13_hv_pmos w=10u l=1u
xabns vabn ibias vdd vdd sg13_hv_pmos w=10u l=2u
xs1 s1 s1 vss vss sg13_hv_nmos w=2u l=0.5u
xs2 vabn vabn s1 vss sg13_hv_nmos w=5u l=1u

* output stage
* 16x the stack diodes: 40 uA quiescent, and the PMOS still saturated at 2.4 V with VDD 3.0 V
xpo out gp vdd vdd sg13_hv_pmos w=80u l=0.5u ng=8
xno out gn vss vss sg13_hv_nmos w=32u l=0.5u ng=4

* cascode Miller compensation
* 45/45, 3.0 pF on trimn, whose sink is referred to VSS: unity loop gain above 0.5 MHz at
* slow_cold, phase margin above 55 deg to 200 pF.
* 8/8, 0.1 pF on pb, which follows VDD. With 1.7 pF there VDD reached VOUT at about
* 2 w Cc / gm1, near 25 dB down at 100 kHz. With none, gp had no fast feedback when the
* output hold released, and VOUT overshot to 1.55 V at slow_hot.
xcc1 out pb cap_cmim w=8u l=8u
xcc2 out trimn cap_cmim w=45u l=45u

* power-down
xoffb ibias enh vdd vdd sg13_hv_pmos w=1u l=0.5u
xofft ptail enh vdd vdd sg13_hv_pmos w=1u l=0.5u
xoffl lh enh vdd vdd sg13_hv_pmos w=1u l=0.5u
xoffp gp enh vdd vdd sg13_hv_pmos w=1u l=0.5u
xoffn nbias enb vss vss sg13_hv_nmos w=1u l=0.5u
xoffg gn enb vss vss sg13_hv_nmos w=1u l=0.5u

* park the folded nodes and the mirror at VDD
* The trim bits then reach VDD through their on switches, and the input pair,
* whose gates stay below 1.2 V, holds tail, sp and sn at VDD with no current.
* 0.3/2: about 10 pA off at fast_hot, 0.2 % of a 5 nA trim unit, and 0.1 um2 of drain
xofftrimp trimp enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xofftrimn trimn enh vdd vdd sg13_hv_pmos w=0.3u l=2u
* 0.3/2: the same small drain on the cascode sources and the floating-source node
xoffpa pa enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xoffpb pb enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xofflo lo enh vdd vdd sg13_hv_pmos w=0.3u l=2u

* hold the DAC node at VSS while disabled
* With no tap selected, as while VDDL is down, the fine string and the tree had no
* DC path but switch leakage. Reset parks the string at code 0, whose tap is VSS, so
* the pull then draws nothing from VREF.
* 0.3/2: about 10 pA off at fast_hot into a tap of tens of kohm, under 1 uV
xoffinp inp enb vss vss sg13_hv_nmos w=0.3u l=2u

* park the cascode and class-AB bias stacks at their own rails
* 0.3/2: under 10 pA off at fast_hot against 2.5 uA in each stack
xoffvpc vpc enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xoffvabp vabp enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xoffr1 r1 enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xoffvnc vnc enb vss vss sg13_hv_nmos w=0.3u l=2u
xoffvabn vabn enb vss vss sg13_hv_nmos w=0.3u l=2u
xoffs1 s1 enb vss vss sg13_hv_nmos w=0.3u l=2u

* hold the output stage off until the bias has settled
* hold is pulled to VDD while disabled and discharged by a copy of the sink bias once enabled.
* Released on nbias alone, the output PMOS turned fully on whenever the folded-cascode
* nodes had floated low, as with VDD rising after EN, and VOUT reached 3.07 V.
* 0.5/8 at about 0.17 uA into 0.5 pF: release 4 to 7 us after the bias is up
xholdup hold enh vdd vdd sg13_hv_pmos w=1u l=0.5u
xholddn hold nbias vss vss sg13_hv_nmos w=0.5u l=8u
xchold hold vss cap_cmim w=18u l=18u
* 0.5/2 inverter: the slow ramp on hold draws little crossing current
xholdp holdb hold vdd vdd sg13_hv_pmos w=0.5u l=2u
xholdn holdb hold vss vss sg13_hv_nmos w=0.5u l=2u
xgpup gp holdb vdd vdd sg13_hv_pmos w=2u l=0.5u

* discharge the load while powered down or held
* 6/0.45: about 1 kohm at VDD 3.0 V, a time constant of 0.2 us with 200 pF
xpull out hold vss vss sg13_hv_nmos w=6u l=0.45u

.ends buffer
