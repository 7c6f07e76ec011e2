* calibration comparator

* pin     dir     function
* vdd     supply  3.0 to 3.6 V
* vddl    supply  logic supply, 1.08 to 1.32 V
* vss     supply  ground
* ina     in      first input, VOUT in the channel
* inb     in      second input, VREF in the channel
* swaph   in      swap the inputs, VDD level
* swaphb  in      complement of swaph
* clkh    in      strobe, VDD level, decides on the rising edge
* enh     in      enable, VDD level, low clears the decision
* ibias   in      5 uA bias current, drawn by the bias block
* out     out     decision, VDDL level, held until the next strobe

.subckt comparator vdd vddl vss ina inb swaph swaphb clkh enh ibias out

* invert the enable
xpen enb enh vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xnen enb enh vss vss sg13_hv_nmos w=0.5u l=0.45u

* gate the strobe, low while evaluating
xpck1 clkn clkh vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xpck2 clkn enh vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xnck1 clkn clkh nck vss sg13_hv_nmos w=1u l=0.45u
xnck2 nck enh vss vss sg13_hv_nmos w=1u l=0.45u

* swap the inputs
* 1/0.45: passes 1.2 V with 1.8 V of gate drive at 3.0 V
xsw1 ina swaphb ga vss sg13_hv_nmos w=1u l=0.45u
xsw2 inb swaphb gb vss sg13_hv_nmos w=1u l=0.45u
xsw3 ina swaph gb vss sg13_hv_nmos w=1u l=0.45u
xsw4 inb swaph ga vss sg13_hv_nmos w=1u l=0.45u

* mirror the bias
* Both the input diode and the tail are fed through enb switches, so that nothing flows when disabled.
* 4/4 diode and tail: 5 uA at 1:1, about 1.2 V of Vsg leaves the sink its headroom
xpsw1 biassw enb vdd vdd sg13_hv_pmos w=2u l=0.4u
xpdio ibias ibias biassw vdd sg13_hv_pmos w=4u l=4u
xpsw2 tailsw enb vdd vdd sg13_hv_pmos w=2u l=0.4u
xptail tail ibias tailsw vdd sg13_hv_pmos w=4u l=4u

* amplify
* 20/1: weak inversion for gm, pair sigma 1.4 mV
xpin1 pa ga tail vdd sg13_hv_pmos w=20u l=1u
xpin2 pb gb tail vdd sg13_hv_pmos w=20u l=1u
* 0.5/10: low gm sets a gain near 8, so the load and latch mismatch stay under 0.5 mV at the input
xnld1 pa pa vss vss sg13_hv_nmos w=0.5u l=10u
xnld2 pb pb vss vss sg13_hv_nmos w=0.5u l=10u
* 10x10 um MIM, 150 fF: limits the preamp bandwidth for noise
xcpa pa vss cap_cmim w=10u l=10u
xcpb pb vss cap_cmim w=10u l=10u

* latch on the rising strobe
xplt lt clkn vdd vdd sg13_hv_pmos w=4u l=0.4u
* 4/1: latch sigma 3.2 mV before the preamp gain
xpl1 xa pa lt vdd sg13_hv_pmos w=4u l=1u
xpl2 xb pb lt vdd sg13_hv_pmos w=4u l=1u
xpl3 qa qb xa vdd sg13_hv_pmos w=2u l=0.4u
xpl4 qb qa xb vdd sg13_hv_pmos w=2u l=0.4u
xnl1 qa qb vss vss sg13_hv_nmos w=1u l=0.45u
xnl2 qb qa vss vss sg13_hv_nmos w=1u l=0.45u

* reset the latch while the strobe is low
xnr1 qa clkn vss vss sg13_hv_nmos w=0.5u l=0.45u
xnr2 qb clkn vss vss sg13_hv_nmos w=0.5u l=0.45u
xnr3 xa clkn vss vss sg13_hv_nmos w=0.5u l=0.45u
xnr4 xb clkn vss vss sg13_hv_nmos w=0.5u l=0.45u

* hold the decision in a ratioed latch
* The latch outputs set one side of a weak inverter pair through their own inverters,
* so the held state never loads qa and qb unequally. A NOR pair had a node between its
* series PMOS that floated and was kicked above VDD at each strobe, and some mismatch
* samples then stopped the transient with a time step too small. Pull-downs driven
* straight from qa and qb loaded them by the held state and gave 0.5 mV of hysteresis.
xpia qan qa vdd vdd sg13_hv_pmos w=1u l=0.4u
xnia qan qa vss vss sg13_hv_nmos w=0.5u l=0.45u
xpib qbn qb vdd vdd sg13_hv_pmos w=1u l=0.4u
xnib qbn qb vss vss sg13_hv_nmos w=0.5u l=0.45u
* 1/0.4 pull-ups against 0.5/2 keepers: either side flips within a few ns
xpset q qan vdd vdd sg13_hv_pmos w=1u l=0.4u
xprst qbar qbn vdd vdd sg13_hv_pmos w=1u l=0.4u
xpka q qbar vdd vdd sg13_hv_pmos w=0.5u l=2u
xnka q qbar vss vss sg13_hv_nmos w=0.5u l=2u
xpkb qbar q vdd vdd sg13_hv_pmos w=0.5u l=2u
xnkb qbar q vss vss sg13_hv_nmos w=0.5u l=2u
* Clear the decision while disabled, so that the latch powers up in a state the circuit sets.
xnclr q enb vss vss sg13_hv_nmos w=1u l=0.45u

* park the bias, preamp and latch tail at VSS while disabled
* The bias line goes low rather than high, because the bias sink keeps pulling it
* while the comparator alone is disabled.
* 0.3/2: about 4 pA off at fast_hot against 5 uA, and 0.1 um2 of drain on pa and pb
xoffbias ibias enb vss vss sg13_hv_nmos w=0.3u l=2u
xoffbiassw biassw enb vss vss sg13_hv_nmos w=0.3u l=2u
xofftailsw tailsw enb vss vss sg13_hv_nmos w=0.3u l=2u
xofftail tail enb vss vss sg13_hv_nmos w=0.3u l=2u
xoffpa pa enb vss vss sg13_hv_nmos w=0.3u l=2u
xoffpb pb enb vss vss sg13_hv_nmos w=0.3u l=2u
* 0.3/2: the latch tail only needs a DC level
xofflt lt enb vss vss sg13_hv_nmos w=0.3u l=2u
* Pull the strobe stack's middle node up, because a high strobe joins it to clkn, which is high while disabled.
* 0.3/2: it only needs a DC level
xoffnck nck enh vdd vdd sg13_hv_pmos w=0.3u l=2u

* shift down to vddl
* 2/0.4: only 1.08 V of gate drive at slow_cold
xpout out qbar vddl vddl sg13_hv_pmos w=2u l=0.4u
xnout out qbar vss vss sg13_hv_nmos w=1u l=0.45u

.ends comparator
