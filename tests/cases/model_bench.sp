model test bench, read by the dnl deck builder
.param vdd=3.3 vddl=1.2 trim=64
+ hold=5u
.lib /kit/models/cornerMOShv.lib mos_tt

vvdd vdd 0 {vdd}
.include ../../spice/string_dac.spice
.include ../../spice/regtap.spice
.include ../../benches/static.inc

.control
tran 0.5u 10u
print v(vout)
.endc
.end
