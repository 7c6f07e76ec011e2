regtap supply current at full scale
.param vdd=3.3 vddl=1.2 code=1023 trim=32 cmpen=0

* supplies and bench reference, VDD ramped from zero in 2 us
* The run starts from zero (uic), because the operating point of the whole
* channel does not converge. Ramping VREF or VDDL too stalls at some corners.
vvdd vdd 0 pwl(0 0 0.1u 0 2.1u {vdd})
vvddl vddl 0 {vddl}
vref vref 0 1.2
rref vref vref_in 10

.include ../spice/regtap.spice
.include static.inc

.options method=gear reltol=1e-4 klu

.control
tran 50n 40u uic

* currents averaged once settled
meas tran i_vdd avg i(vvdd) from=20u to=40u
meas tran i_vddl avg i(vvddl) from=20u to=40u
meas tran i_vref avg i(vref) from=20u to=40u
let vdd_ua = -i_vdd * 1e6
let vddl_ua = -i_vddl * 1e6
let vref_ua = -i_vref * 1e6
let current_ua = vdd_ua + vddl_ua + vref_ua
print current_ua vdd_ua vddl_ua vref_ua
.endc

.end
