* regtap channel with its logic

.include logic.inc

* stdcell drivers on VDDL
xdrv_sel0 sel0 sel0_l vddl 0 sg13g2_buf_1
xdrv_sel1 sel1 sel1_l vddl 0 sg13g2_buf_1
xdrv_sel2 sel2 sel2_l vddl 0 sg13g2_buf_1
xdrv_sel3 sel3 sel3_l vddl 0 sg13g2_buf_1
xdrv_sel4 sel4 sel4_l vddl 0 sg13g2_buf_1
xdrv_sel5 sel5 sel5_l vddl 0 sg13g2_buf_1
xdrv_sel6 sel6 sel6_l vddl 0 sg13g2_buf_1
xdrv_sel7 sel7 sel7_l vddl 0 sg13g2_buf_1
xdrv_sel8 sel8 sel8_l vddl 0 sg13g2_buf_1
xdrv_sel9 sel9 sel9_l vddl 0 sg13g2_buf_1
xdrv_sel10 sel10 sel10_l vddl 0 sg13g2_buf_1
xdrv_sel11 sel11 sel11_l vddl 0 sg13g2_buf_1
xdrv_sel12 sel12 sel12_l vddl 0 sg13g2_buf_1
xdrv_sel13 sel13 sel13_l vddl 0 sg13g2_buf_1
xdrv_sel14 sel14 sel14_l vddl 0 sg13g2_buf_1
xdrv_sel15 sel15 sel15_l vddl 0 sg13g2_buf_1
xdrv_sel16 sel16 sel16_l vddl 0 sg13g2_buf_1
xdrv_sel17 sel17 sel17_l vddl 0 sg13g2_buf_1
xdrv_sel18 sel18 sel18_l vddl 0 sg13g2_buf_1
xdrv_sel19 sel19 sel19_l vddl 0 sg13g2_buf_1
xdrv_sel20 sel20 sel20_l vddl 0 sg13g2_buf_1
xdrv_sel21 sel21 sel21_l vddl 0 sg13g2_buf_1
xdrv_sel22 sel22 sel22_l vddl 0 sg13g2_buf_1
xdrv_sel23 sel23 sel23_l vddl 0 sg13g2_buf_1
xdrv_sel24 sel24 sel24_l vddl 0 sg13g2_buf_1
xdrv_sel25 sel25 sel25_l vddl 0 sg13g2_buf_1
xdrv_sel26 sel26 sel26_l vddl 0 sg13g2_buf_1
xdrv_sel27 sel27 sel27_l vddl 0 sg13g2_buf_1
xdrv_sel28 sel28 sel28_l vddl 0 sg13g2_buf_1
xdrv_sel29 sel29 sel29_l vddl 0 sg13g2_buf_1
xdrv_sel30 sel30 sel30_l vddl 0 sg13g2_buf_1
xdrv_sel31 sel31 sel31_l vddl 0 sg13g2_buf_1
xdrv_fine0 fine0 fine0_l vddl 0 sg13g2_buf_1
xdrv_fine1 fine1 fine1_l vddl 0 sg13g2_buf_1
xdrv_fine2 fine2 fine2_l vddl 0 sg13g2_buf_1
xdrv_fine3 fine3 fine3_l vddl 0 sg13g2_buf_1
xdrv_fine4 fine4 fine4_l vddl 0 sg13g2_buf_1
xdrv_trim0 trim0 trim0_l vddl 0 sg13g2_buf_1
xdrv_trim1 trim1 trim1_l vddl 0 sg13g2_buf_1
xdrv_trim2 trim2 trim2_l vddl 0 sg13g2_buf_1
xdrv_trim3 trim3 trim3_l vddl 0 sg13g2_buf_1
xdrv_trim4 trim4 trim4_l vddl 0 sg13g2_buf_1
xdrv_trim5 trim5 trim5_l vddl 0 sg13g2_buf_1
xdrv_trim6 trim6 trim6_l vddl 0 sg13g2_buf_1
xdrv_swap swap swap_l vddl 0 sg13g2_buf_1
xdrv_cmpclk cmpclk cmpclk_l vddl 0 sg13g2_buf_1
xdrv_cmpen cmpen cmpen_l vddl 0 sg13g2_buf_1
xdrv_pwren pwren pwren_l vddl 0 sg13g2_buf_1

* channel and load
.include ../spice/regtap.spice
xdut vdd vddl 0 vref_in vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine0 fine1 fine2 fine3 fine4 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ swap cmpclk cmpen pwren cmpout supok regtap
cload vout 0 {cload}
