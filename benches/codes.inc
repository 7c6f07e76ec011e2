* regtap code inputs held by a parameter

* coarse one-hot and fine code through 1 kohm
vsel0 sel0_s 0 {vddl*(floor(code/32) == 0)}
rsel0 sel0_s sel0 1k
vsel1 sel1_s 0 {vddl*(floor(code/32) == 1)}
rsel1 sel1_s sel1 1k
vsel2 sel2_s 0 {vddl*(floor(code/32) == 2)}
rsel2 sel2_s sel2 1k
vsel3 sel3_s 0 {vddl*(floor(code/32) == 3)}
rsel3 sel3_s sel3 1k
vsel4 sel4_s 0 {vddl*(floor(code/32) == 4)}
rsel4 sel4_s sel4 1k
vsel5 sel5_s 0 {vddl*(floor(code/32) == 5)}
rsel5 sel5_s sel5 1k
vsel6 sel6_s 0 {vddl*(floor(code/32) == 6)}
rsel6 sel6_s sel6 1k
vsel7 sel7_s 0 {vddl*(floor(code/32) == 7)}
rsel7 sel7_s sel7 1k
vsel8 sel8_s 0 {vddl*(floor(code/32) == 8)}
rsel8 sel8_s sel8 1k
vsel9 sel9_s 0 {vddl*(floor(code/32) == 9)}
rsel9 sel9_s sel9 1k
vsel10 sel10_s 0 {vddl*(floor(code/32) == 10)}
rsel10 sel10_s sel10 1k
vsel11 sel11_s 0 {vddl*(floor(code/32) == 11)}
rsel11 sel11_s sel11 1k
vsel12 sel12_s 0 {vddl*(floor(code/32) == 12)}
rsel12 sel12_s sel12 1k
vsel13 sel13_s 0 {vddl*(floor(code/32) == 13)}
rsel13 sel13_s sel13 1k
vsel14 sel14_s 0 {vddl*(floor(code/32) == 14)}
rsel14 sel14_s sel14 1k
vsel15 sel15_s 0 {vddl*(floor(code/32) == 15)}
rsel15 sel15_s sel15 1k
vsel16 sel16_s 0 {vddl*(floor(code/32) == 16)}
rsel16 sel16_s sel16 1k
vsel17 sel17_s 0 {vddl*(floor(code/32) == 17)}
rsel17 sel17_s sel17 1k
vsel18 sel18_s 0 {vddl*(floor(code/32) == 18)}
rsel18 sel18_s sel18 1k
vsel19 sel19_s 0 {vddl*(floor(code/32) == 19)}
rsel19 sel19_s sel19 1k
vsel20 sel20_s 0 {vddl*(floor(code/32) == 20)}
rsel20 sel20_s sel20 1k
vsel21 sel21_s 0 {vddl*(floor(code/32) == 21)}
rsel21 sel21_s sel21 1k
vsel22 sel22_s 0 {vddl*(floor(code/32) == 22)}
rsel22 sel22_s sel22 1k
vsel23 sel23_s 0 {vddl*(floor(code/32) == 23)}
rsel23 sel23_s sel23 1k
vsel24 sel24_s 0 {vddl*(floor(code/32) == 24)}
rsel24 sel24_s sel24 1k
vsel25 sel25_s 0 {vddl*(floor(code/32) == 25)}
rsel25 sel25_s sel25 1k
vsel26 sel26_s 0 {vddl*(floor(code/32) == 26)}
rsel26 sel26_s sel26 1k
vsel27 sel27_s 0 {vddl*(floor(code/32) == 27)}
rsel27 sel27_s sel27 1k
vsel28 sel28_s 0 {vddl*(floor(code/32) == 28)}
rsel28 sel28_s sel28 1k
vsel29 sel29_s 0 {vddl*(floor(code/32) == 29)}
rsel29 sel29_s sel29 1k
vsel30 sel30_s 0 {vddl*(floor(code/32) == 30)}
rsel30 sel30_s sel30 1k
vsel31 sel31_s 0 {vddl*(floor(code/32) == 31)}
rsel31 sel31_s sel31 1k
vfine0 fine0_s 0 {vddl*(floor(code/1) - 2*floor(code/2))}
rfine0 fine0_s fine0 1k
vfine1 fine1_s 0 {vddl*(floor(code/2) - 2*floor(code/4))}
rfine1 fine1_s fine1 1k
vfine2 fine2_s 0 {vddl*(floor(code/4) - 2*floor(code/8))}
rfine2 fine2_s fine2 1k
vfine3 fine3_s 0 {vddl*(floor(code/8) - 2*floor(code/16))}
rfine3 fine3_s fine3 1k
vfine4 fine4_s 0 {vddl*(floor(code/16) - 2*floor(code/32))}
rfine4 fine4_s fine4 1k
