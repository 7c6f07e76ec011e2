* regtap channel

.subckt regtap vdd vddl vss vref vout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 fine0 fine1 fine2 fine3 fine4 trim0 trim1 trim2 trim3 trim4 trim5 swap cmpclk cmpen pwren cmpout supok

* supplies and clamp
xmon vdd vddl vss vref supok clamp supply_monitor

* level shifters
xls_sel0 vdd vddl vss sel0 clamp selh0 selhb0 level_shifter
xls_sel1 vdd vddl vss sel1 clamp selh1 selhb1 level_shifter
xls_sel2 vdd vddl vss sel2 clamp selh2 selhb2 level_shifter
xls_sel3 vdd vddl vss sel3 clamp selh3 selhb3 level_shifter
xls_sel4 vdd vddl vss sel4 clamp selh4 selhb4 level_shifter
xls_sel5 vdd vddl vss sel5 clamp selh5 selhb5 level_shifter
xls_sel6 vdd vddl vss sel6 clamp selh6 selhb6 level_shifter
xls_sel7 vdd vddl vss sel7 clamp selh7 selhb7 level_shifter
xls_sel8 vdd vddl vss sel8 clamp selh8 selhb8 level_shifter
xls_sel9 vdd vddl vss sel9 clamp selh9 selhb9 level_shifter
xls_sel10 vdd vddl vss sel10 clamp selh10 selhb10 level_shifter
xls_sel11 vdd vddl vss sel11 clamp selh11 selhb11 level_shifter
xls_sel12 vdd vddl vss sel12 clamp selh12 selhb12 level_shifter
xls_sel13 vdd vddl vss sel13 clamp selh13 selhb13 level_shifter
xls_sel14 vdd vddl vss sel14 clamp selh14 selhb14 level_shifter
xls_sel15 vdd vddl vss sel15 clamp selh15 selhb15 level_shifter
xls_sel16 vdd vddl vss sel16 clamp selh16 selhb16 level_shifter
xls_sel17 vdd vddl vss sel17 clamp selh17 selhb17 level_shifter
xls_sel18 vdd vddl vss sel18 clamp selh18 selhb18 level_shifter
xls_sel19 vdd vddl vss sel19 clamp selh19 selhb19 level_shifter
xls_sel20 vdd vddl vss sel20 clamp selh20 selhb20 level_shifter
xls_sel21 vdd vddl vss sel21 clamp selh21 selhb21 level_shifter
xls_sel22 vdd vddl vss sel22 clamp selh22 selhb22 level_shifter
xls_sel23 vdd vddl vss sel23 clamp selh23 selhb23 level_shifter
xls_sel24 vdd vddl vss sel24 clamp selh24 selhb24 level_shifter
xls_sel25 vdd vddl vss sel25 clamp selh25 selhb25 level_shifter
xls_sel26 vdd vddl vss sel26 clamp selh26 selhb26 level_shifter
xls_sel27 vdd vddl vss sel27 clamp selh27 selhb27 level_shifter
xls_sel28 vdd vddl vss sel28 clamp selh28 selhb28 level_shifter
xls_sel29 vdd vddl vss sel29 clamp selh29 selhb29 level_shifter
xls_sel30 vdd vddl vss sel30 clamp selh30 selhb30 level_shifter
xls_sel31 vdd vddl vss sel31 clamp selh31 selhb31 level_shifter
xls_fine0 vdd vddl vss fine0 clamp fineh0 finehb0 level_shifter
xls_fine1 vdd vddl vss fine1 clamp fineh1 finehb1 level_shifter
xls_fine2 vdd vddl vss fine2 clamp fineh2 finehb2 level_shifter
xls_fine3 vdd vddl vss fine3 clamp fineh3 finehb3 level_shifter
xls_fine4 vdd vddl vss fine4 clamp fineh4 finehb4 level_shifter
xls_trim0 vdd vddl vss trim0 clamp trimh0 trimhb0 level_shifter
xls_trim1 vdd vddl vss trim1 clamp trimh1 trimhb1 level_shifter
xls_trim2 vdd vddl vss trim2 clamp trimh2 trimhb2 level_shifter
xls_trim3 vdd vddl vss trim3 clamp trimh3 trimhb3 level_shifter
xls_trim4 vdd vddl vss trim4 clamp trimh4 trimhb4 level_shifter
xls_trim5 vdd vddl vss trim5 clamp trimh5 trimhb5 level_shifter
xls_swap vdd vddl vss swap clamp swaph swaphb level_shifter
xls_clk vdd vddl vss cmpclk clamp clkh clkhb level_shifter
xls_cmpen vdd vddl vss cmpen clamp cmpenh cmpenhb level_shifter
xls_pwren vdd vddl vss pwren clamp enh enhb level_shifter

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
xtrim vdd vss itrim trimh0 trimh1 trimh2 trimh3 trimh4 trimh5 trimhb0 trimhb1 trimhb2 trimhb3 trimhb4 trimhb5 trimp trimn trim_dac

* comparator and bias
xcmp vdd vddl vss vout vref swaph swaphb clkh cmpenh icmp cmpout comparator
xbias vdd vss enh enhb ibuf itrim icmp bias

.ends regtap
