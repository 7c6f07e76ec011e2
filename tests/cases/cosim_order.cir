regtap_cosim port order with a fixed comparator

* clock, enable, supply good and comparator at 1.2 V
vclk clk 0 pulse(0 1.2 0.5u 5n 5n 0.495u 1u)
ven en 0 pwl(0 0 2u 0 2.005u 1.2)
vok ok 0 1.2
vcmp cmp 0 {cmp_level}

* user code 1000
vcode0 code0 0 0.0
vcode1 code1 0 0.0
vcode2 code2 0 0.0
vcode3 code3 0 1.2
vcode4 code4 0 0.0
vcode5 code5 0 1.2
vcode6 code6 0 1.2
vcode7 code7 0 1.2
vcode8 code8 0 1.2
vcode9 code9 0 1.2

abridge [cmp code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ok en clk] [cmp_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d ok_d en_d clk_d] bridge
.model bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
actrl [cmp_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d ok_d en_d clk_d] [sel31_d sel30_d sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d cal_sat_d ready_d pwren_d cmpen_d cmpclk_d swap_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d fine4_d fine3_d fine2_d fine1_d fine0_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["./regtap_cosim.vvp"]

.control
tran 20n 55u
eprvcd sel16_d sel31_d pwren_d ready_d cal_sat_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d trim6_d > cosim.vcd
.endc
.end
