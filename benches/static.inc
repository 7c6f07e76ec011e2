* regtap controls held by parameters

* trim code as a voltage at VDDL through 1 kohm, so that a DC sweep can step it
vtcode tcode 0 {trim}
btrim0 trim0_s 0 v={vddl}*(floor((v(tcode)+0.5)/1) - 2*floor((v(tcode)+0.5)/2))
rtrim0 trim0_s trim0 1k
btrim1 trim1_s 0 v={vddl}*(floor((v(tcode)+0.5)/2) - 2*floor((v(tcode)+0.5)/4))
rtrim1 trim1_s trim1 1k
btrim2 trim2_s 0 v={vddl}*(floor((v(tcode)+0.5)/4) - 2*floor((v(tcode)+0.5)/8))
rtrim2 trim2_s trim2 1k
btrim3 trim3_s 0 v={vddl}*(floor((v(tcode)+0.5)/8) - 2*floor((v(tcode)+0.5)/16))
rtrim3 trim3_s trim3 1k
btrim4 trim4_s 0 v={vddl}*(floor((v(tcode)+0.5)/16) - 2*floor((v(tcode)+0.5)/32))
rtrim4 trim4_s trim4 1k
btrim5 trim5_s 0 v={vddl}*(floor((v(tcode)+0.5)/32) - 2*floor((v(tcode)+0.5)/64))
rtrim5 trim5_s trim5 1k
btrim6 trim6_s 0 v={vddl}*(floor((v(tcode)+0.5)/64) - 2*floor((v(tcode)+0.5)/128))
rtrim6 trim6_s trim6 1k

* controls through 1 kohm
vswap swap_s 0 0
rswap swap_s swap 1k
vcmpclk cmpclk_s 0 0
rcmpclk cmpclk_s cmpclk 1k
vcmpen cmpen_s 0 {vddl*cmpen}
rcmpen cmpen_s cmpen 1k
vpwren pwren_s 0 {vddl}
rpwren pwren_s pwren 1k

* channel and load
xdut vdd vddl 0 vref_in vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine0 fine1 fine2 fine3 fine4 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ swap cmpclk cmpen pwren cmpout supok regtap
ccmpout cmpout 0 20f
csupok supok 0 20f
cload vout 0 50p
