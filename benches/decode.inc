* regtap code inputs decoded from a code voltage

* coarse one-hot and fine code at VDDL through 1 kohm, so that a DC sweep steps the code
bsel0 sel0_s 0 v={vddl}*(v(code) > -0.5)*(v(code) < 31.5)
rsel0 sel0_s sel0 1k
bsel1 sel1_s 0 v={vddl}*(v(code) > 31.5)*(v(code) < 63.5)
rsel1 sel1_s sel1 1k
bsel2 sel2_s 0 v={vddl}*(v(code) > 63.5)*(v(code) < 95.5)
rsel2 sel2_s sel2 1k
bsel3 sel3_s 0 v={vddl}*(v(code) > 95.5)*(v(code) < 127.5)
rsel3 sel3_s sel3 1k
bsel4 sel4_s 0 v={vddl}*(v(code) > 127.5)*(v(code) < 159.5)
rsel4 sel4_s sel4 1k
bsel5 sel5_s 0 v={vddl}*(v(code) > 159.5)*(v(code) < 191.5)
rsel5 sel5_s sel5 1k
bsel6 sel6_s 0 v={vddl}*(v(code) > 191.5)*(v(code) < 223.5)
rsel6 sel6_s sel6 1k
bsel7 sel7_s 0 v={vddl}*(v(code) > 223.5)*(v(code) < 255.5)
rsel7 sel7_s sel7 1k
bsel8 sel8_s 0 v={vddl}*(v(code) > 255.5)*(v(code) < 287.5)
rsel8 sel8_s sel8 1k
bsel9 sel9_s 0 v={vddl}*(v(code) > 287.5)*(v(code) < 319.5)
rsel9 sel9_s sel9 1k
bsel10 sel10_s 0 v={vddl}*(v(code) > 319.5)*(v(code) < 351.5)
rsel10 sel10_s sel10 1k
bsel11 sel11_s 0 v={vddl}*(v(code) > 351.5)*(v(code) < 383.5)
rsel11 sel11_s sel11 1k
bsel12 sel12_s 0 v={vddl}*(v(code) > 383.5)*(v(code) < 415.5)
rsel12 sel12_s sel12 1k
bsel13 sel13_s 0 v={vddl}*(v(code) > 415.5)*(v(code) < 447.5)
rsel13 sel13_s sel13 1k
bsel14 sel14_s 0 v={vddl}*(v(code) > 447.5)*(v(code) < 479.5)
rsel14 sel14_s sel14 1k
bsel15 sel15_s 0 v={vddl}*(v(code) > 479.5)*(v(code) < 511.5)
rsel15 sel15_s sel15 1k
bsel16 sel16_s 0 v={vddl}*(v(code) > 511.5)*(v(code) < 543.5)
rsel16 sel16_s sel16 1k
bsel17 sel17_s 0 v={vddl}*(v(code) > 543.5)*(v(code) < 575.5)
rsel17 sel17_s sel17 1k
bsel18 sel18_s 0 v={vddl}*(v(code) > 575.5)*(v(code) < 607.5)
rsel18 sel18_s sel18 1k
bsel19 sel19_s 0 v={vddl}*(v(code) > 607.5)*(v(code) < 639.5)
rsel19 sel19_s sel19 1k
bsel20 sel20_s 0 v={vddl}*(v(code) > 639.5)*(v(code) < 671.5)
rsel20 sel20_s sel20 1k
bsel21 sel21_s 0 v={vddl}*(v(code) > 671.5)*(v(code) < 703.5)
rsel21 sel21_s sel21 1k
bsel22 sel22_s 0 v={vddl}*(v(code) > 703.5)*(v(code) < 735.5)
rsel22 sel22_s sel22 1k
bsel23 sel23_s 0 v={vddl}*(v(code) > 735.5)*(v(code) < 767.5)
rsel23 sel23_s sel23 1k
bsel24 sel24_s 0 v={vddl}*(v(code) > 767.5)*(v(code) < 799.5)
rsel24 sel24_s sel24 1k
bsel25 sel25_s 0 v={vddl}*(v(code) > 799.5)*(v(code) < 831.5)
rsel25 sel25_s sel25 1k
bsel26 sel26_s 0 v={vddl}*(v(code) > 831.5)*(v(code) < 863.5)
rsel26 sel26_s sel26 1k
bsel27 sel27_s 0 v={vddl}*(v(code) > 863.5)*(v(code) < 895.5)
rsel27 sel27_s sel27 1k
bsel28 sel28_s 0 v={vddl}*(v(code) > 895.5)*(v(code) < 927.5)
rsel28 sel28_s sel28 1k
bsel29 sel29_s 0 v={vddl}*(v(code) > 927.5)*(v(code) < 959.5)
rsel29 sel29_s sel29 1k
bsel30 sel30_s 0 v={vddl}*(v(code) > 959.5)*(v(code) < 991.5)
rsel30 sel30_s sel30 1k
bsel31 sel31_s 0 v={vddl}*(v(code) > 991.5)*(v(code) < 1023.5)
rsel31 sel31_s sel31 1k
bfine0 fine0_s 0 v={vddl}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
rfine0 fine0_s fine0 1k
bfine1 fine1_s 0 v={vddl}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
rfine1 fine1_s fine1 1k
bfine2 fine2_s 0 v={vddl}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
rfine2 fine2_s fine2 1k
bfine3 fine3_s 0 v={vddl}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
rfine3 fine3_s fine3 1k
bfine4 fine4_s 0 v={vddl}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
rfine4 fine4_s fine4 1k
