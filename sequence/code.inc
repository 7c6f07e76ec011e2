* regtap user code held by a parameter

* code bits through 1 kohm
vcode0 code0_s 0 {vddl*(floor(code/1) - 2*floor(code/2))}
rcode0 code0_s code0 1k
vcode1 code1_s 0 {vddl*(floor(code/2) - 2*floor(code/4))}
rcode1 code1_s code1 1k
vcode2 code2_s 0 {vddl*(floor(code/4) - 2*floor(code/8))}
rcode2 code2_s code2 1k
vcode3 code3_s 0 {vddl*(floor(code/8) - 2*floor(code/16))}
rcode3 code3_s code3 1k
vcode4 code4_s 0 {vddl*(floor(code/16) - 2*floor(code/32))}
rcode4 code4_s code4 1k
vcode5 code5_s 0 {vddl*(floor(code/32) - 2*floor(code/64))}
rcode5 code5_s code5 1k
vcode6 code6_s 0 {vddl*(floor(code/64) - 2*floor(code/128))}
rcode6 code6_s code6 1k
vcode7 code7_s 0 {vddl*(floor(code/128) - 2*floor(code/256))}
rcode7 code7_s code7 1k
vcode8 code8_s 0 {vddl*(floor(code/256) - 2*floor(code/512))}
rcode8 code8_s code8 1k
vcode9 code9_s 0 {vddl*(floor(code/512) - 2*floor(code/1024))}
rcode9 code9_s code9 1k
