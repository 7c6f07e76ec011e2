* regtap channel

* pin      dir     function
* vdd      supply  3.0 to 3.6 V
* vddl     supply  logic supply, 1.08 to 1.32 V
* vss      supply  ground
* vref     in      bench reference, 1.2 V
* vout     out     buffered set point, 0 to 2.4 V
* sel0-31  in      coarse one-hot select, VDDL logic
* fine0-4  in      fine code, VDDL logic, fine0 the LSB
* trim0-6  in      offset trim code in half steps, VDDL logic
* swap     in      swap the comparator inputs, VDDL logic
* cmpclk   in      comparator strobe, VDDL logic
* cmpen    in      comparator enable, VDDL logic
* pwren    in      bias, buffer and trim power, VDDL logic
* cmpout   out     comparator decision, VDDL logic
* supok    out     supplies and reference good, VDDL logic

.subckt regtap vdd vddl vss vref vout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 fine0 fine1 fine2 fine3 fine4 trim0 trim1 trim2 trim3 trim4 trim5 trim6 swap cmpclk cmpen pwren cmpout supok

* supplies and clamp
xmon vdd vddl vss vref supok clamp clampb supply_monitor

* level shifters, true output only where the complement is unused
xls_sel0 vdd vddl vss sel0 clamp clampb selh0 level_shifter_single
xls_sel1 vdd vddl vss sel1 clamp clampb selh1 level_shifter_single
xls_sel2 vdd vddl vss sel2 clamp clampb selh2 level_shifter_single
xls_sel3 vdd vddl vss sel3 clamp clampb selh3 level_shifter_single
xls_sel4 vdd vddl vss sel4 clamp clampb selh4 level_shifter_single
xls_sel5 vdd vddl vss sel5 clamp clampb selh5 level_shifter_single
xls_sel6 vdd vddl vss sel6 clamp clampb selh6 level_shifter_single
xls_sel7 vdd vddl vss sel7 clamp clampb selh7 level_shifter_single
xls_sel8 vdd vddl vss sel8 clamp clampb selh8 level_shifter_single
xls_sel9 vdd vddl vss sel9 clamp clampb selh9 level_shifter_single
xls_sel10 vdd vddl vss sel10 clamp clampb selh10 level_shifter_single
xls_sel11 vdd vddl vss sel11 clamp clampb selh11 level_shifter_single
xls_sel12 vdd vddl vss sel12 clamp clampb selh12 level_shifter_single
xls_sel13 vdd vddl vss sel13 clamp clampb selh13 level_shifter_single
xls_sel14 vdd vddl vss sel14 clamp clampb selh14 level_shifter_single
xls_sel15 vdd vddl vss sel15 clamp clampb selh15 level_shifter_single
xls_sel16 vdd vddl vss sel16 clamp clampb selh16 level_shifter_single
xls_sel17 vdd vddl vss sel17 clamp clampb selh17 level_shifter_single
xls_sel18 vdd vddl vss sel18 clamp clampb selh18 level_shifter_single
xls_sel19 vdd vddl vss sel19 clamp clampb selh19 level_shifter_single
xls_sel20 vdd vddl vss sel20 clamp clampb selh20 level_shifter_single
xls_sel21 vdd vddl vss sel21 clamp clampb selh21 level_shifter_single
xls_sel22 vdd vddl vss sel22 clamp clampb selh22 level_shifter_single
xls_sel23 vdd vddl vss sel23 clamp clampb selh23 level_shifter_single
xls_sel24 vdd vddl vss sel24 clamp clampb selh24 level_shifter_single
xls_sel25 vdd vddl vss sel25 clamp clampb selh25 level_shifter_single
xls_sel26 vdd vddl vss sel26 clamp clampb selh26 level_shifter_single
xls_sel27 vdd vddl vss sel27 clamp clampb selh27 level_shifter_single
xls_sel28 vdd vddl vss sel28 clamp clampb selh28 level_shifter_single
xls_sel29 vdd vddl vss sel29 clamp clampb selh29 level_shifter_single
xls_sel30 vdd vddl vss sel30 clamp clampb selh30 level_shifter_single
xls_sel31 vdd vddl vss sel31 clamp clampb selh31 level_shifter_single
xls_clk vdd vddl vss cmpclk clamp clampb clkh level_shifter_single
xls_cmpen vdd vddl vss cmpen clamp clampb cmpenh level_shifter_single

* level shifters with both outputs
* The fine shifters run from vtree, a filtered copy of VDD. Each on switch of the tree
* couples its gate to the DAC node, so tree gates on VDD put 100 kHz ripple straight
* on the reference, ahead of the loop.
xls_fine0 vtree vddl vss fine0 clamp clampb fineh0 finehb0 level_shifter
xls_fine1 vtree vddl vss fine1 clamp clampb fineh1 finehb1 level_shifter
xls_fine2 vtree vddl vss fine2 clamp clampb fineh2 finehb2 level_shifter
xls_fine3 vtree vddl vss fine3 clamp clampb fineh3 finehb3 level_shifter
xls_fine4 vtree vddl vss fine4 clamp clampb fineh4 finehb4 level_shifter
xls_trim0 vdd vddl vss trim0 clamp clampb trimh0 trimhb0 level_shifter
xls_trim1 vdd vddl vss trim1 clamp clampb trimh1 trimhb1 level_shifter
xls_trim2 vdd vddl vss trim2 clamp clampb trimh2 trimhb2 level_shifter
xls_trim3 vdd vddl vss trim3 clamp clampb trimh3 trimhb3 level_shifter
xls_trim4 vdd vddl vss trim4 clamp clampb trimh4 trimhb4 level_shifter
xls_trim5 vdd vddl vss trim5 clamp clampb trimh5 trimhb5 level_shifter
xls_trim6 vdd vddl vss trim6 clamp clampb trimh6 trimhb6 level_shifter
xls_swap vdd vddl vss swap clamp clampb swaph swaphb level_shifter
* enhb is not used. With the single-output shifter, whose latch is loaded on one
* side only, the powered-down operating point failed at fast_hot.
xls_pwren vdd vddl vss pwren clamp clampb enh enhb level_shifter

* select wiring, estimated 20 fF each
cw_sel0 selh0 vss 20f
cw_sel1 selh1 vss 20f
cw_sel2 selh2 vss 20f
cw_sel3 selh3 vss 20f
cw_sel4 selh4 vss 20f
cw_sel5 selh5 vss 20f
cw_sel6 selh6 vss 20f
cw_sel7 selh7 vss 20f
cw_sel8 selh8 vss 20f
cw_sel9 selh9 vss 20f
cw_sel10 selh10 vss 20f
cw_sel11 selh11 vss 20f
cw_sel12 selh12 vss 20f
cw_sel13 selh13 vss 20f
cw_sel14 selh14 vss 20f
cw_sel15 selh15 vss 20f
cw_sel16 selh16 vss 20f
cw_sel17 selh17 vss 20f
cw_sel18 selh18 vss 20f
cw_sel19 selh19 vss 20f
cw_sel20 selh20 vss 20f
cw_sel21 selh21 vss 20f
cw_sel22 selh22 vss 20f
cw_sel23 selh23 vss 20f
cw_sel24 selh24 vss 20f
cw_sel25 selh25 vss 20f
cw_sel26 selh26 vss 20f
cw_sel27 selh27 vss 20f
cw_sel28 selh28 vss 20f
cw_sel29 selh29 vss 20f
cw_sel30 selh30 vss 20f
cw_sel31 selh31 vss 20f

* string, buffer and feedback
xstring vref vss selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14 selh15 selh16 selh17 selh18 selh19 selh20 selh21 selh22 selh23 selh24 selh25 selh26 selh27 selh28 selh29 selh30 selh31 fineh0 fineh1 fineh2 fineh3 fineh4 finehb0 finehb1 finehb2 finehb3 finehb4 dac string_dac
xbuf vdd vss dac fb vout enh ibuf trimp trimn buffer
xfb vout fb vss feedback

* offset trim
xtrim vdd vss enh itrim trimh0 trimh1 trimh2 trimh3 trimh4 trimh5 trimh6 trimhb0 trimhb1 trimhb2 trimhb3 trimhb4 trimhb5 trimhb6 trimp trimn trim_dac

* tree gate supply
* 2 Mohm and 10 pF: a pole near 8 kHz
* The diode holds vtree within a threshold of VDD when the code toggles faster than
* the resistor can recharge the capacitor.
xrtree vdd vtree vss rhigh w=0.5u l=733u
xctree vtree vss cap_cmim w=82u l=82u
xdtree vtree vtree vdd vdd sg13_hv_pmos w=2u l=1u

* comparator and bias
xcmp vdd vddl vss vout vref swaph swaphb clkh cmpenh icmp cmpout comparator
xbias vdd vss enh ibuf itrim icmp bias

* estimated wiring on the analog nets
* Keep these lines after the instances. Placed earlier they renumber the nets, and under
* KLU the channel's operating point then failed at typical, though its equations are the same.
* Metal3 at 0.183 fF/um, the LAYERS_RC value in the kit's libs.tech/librelane/config.tcl.
* Lengths are scaled from the drawn string, 178.75 x 73.10 um, as the other blocks are not drawn.
* DAC, from the string's tap channel to the buffer input: 180 um, the string's long side
cw_dac dac vss 33f
* TRIMP, from the trim DAC beside the buffer: 90 um
cw_trimp trimp vss 17f
* TRIMN, from the trim DAC beside the buffer: 90 um
cw_trimn trimn vss 17f
* VOUT, from the buffer output to the comparator input: 180 um
cw_vcmp vout vss 33f
* ibuf, from the bias block to the buffer: 250 um, the string's long side and height
cw_ibuf ibuf vss 46f
* itrim, from the bias block to the trim DAC: 250 um
cw_itrim itrim vss 46f
* icmp, from the bias block to the comparator: 250 um
cw_icmp icmp vss 46f

.ends regtap
