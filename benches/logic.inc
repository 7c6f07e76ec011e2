* regtap calibration logic in d_cosim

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
