* regtap channel for the sequencing decks

* logic inputs at the VDDL threshold
abridge_in [cmpout code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 supok en clk]
+ [cmpout_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d supok_d en_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p

* calibration logic, its model in the deck
actrl [cmpout_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d supok_d en_d clk_d]
+ [sel31_d sel30_d sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ cal_sat_d ready_d pwren_d cmpen_d cmpclk_d swap_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d fine4_d fine3_d fine2_d fine1_d fine0_d] ctrl

* logic outputs at VDDL
abridge_out [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d sel16_d sel17_d sel18_d sel19_d sel20_d sel21_d sel22_d sel23_d sel24_d
+ sel25_d sel26_d sel27_d sel28_d sel29_d sel30_d sel31_d fine0_d fine1_d fine2_d fine3_d fine4_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d trim6_d swap_d cmpclk_d cmpen_d pwren_d ready_d cal_sat_d]
+ [sel0_l sel1_l sel2_l sel3_l sel4_l sel5_l sel6_l sel7_l sel8_l sel9_l sel10_l sel11_l sel12_l sel13_l sel14_l sel15_l sel16_l sel17_l sel18_l sel19_l sel20_l sel21_l sel22_l sel23_l sel24_l
+ sel25_l sel26_l sel27_l sel28_l sel29_l sel30_l sel31_l fine0_l fine1_l fine2_l fine3_l fine4_l trim0_l trim1_l trim2_l trim3_l trim4_l trim5_l trim6_l swap_l cmpclk_l cmpen_l pwren_l ready cal_sat] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n
rready ready 0 1meg
rcal_sat cal_sat 0 1meg

* clock and enable buffered on VDDL, so both stop while VDDL is absent
xdrv_clk clk clk_b vddl 0 sg13g2_buf_1
xdrv_en en en_b vddl 0 sg13g2_buf_1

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
