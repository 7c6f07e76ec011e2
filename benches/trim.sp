regtap offset trim sweep at midscale
.param vdd=3.3 vddl=1.2 code=512 trim=64 cmpen=0

* supplies and bench reference
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vref vref 0 1.2
rref vref vref_in 10

.include ../spice/regtap.spice
.include codes.inc
.include static.inc

* Half steps are about 0.5 mV at VOUT, so the sweep needs tight tolerances.
.options reltol=1e-6 vntol=1e-9 itl1=500 itl2=500

.control
save v(vout)
dc vtcode 0 127 1
let volts = v(vout)

* smallest half step, largest search step and the range about the middle code
let half_steps = volts[1,127] - volts[0,126]
let search_steps = volts[2,126] - volts[0,124]
let trim_half_min_mv = vecmin(half_steps) * 1e3
let trim_step_min_mv = vecmin(search_steps) * 1e3
let trim_step_max_mv = vecmax(search_steps) * 1e3
let trim_range_up_mv = (volts[126] - volts[64]) * 1e3
let trim_range_down_mv = (volts[64] - volts[0]) * 1e3
print trim_half_min_mv trim_step_min_mv trim_step_max_mv trim_range_up_mv trim_range_down_mv
rusage time totiter
.endc

.end
