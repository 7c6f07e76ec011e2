regtap supply current at full scale
.param vdd=3.3 vddl=1.2 code=1023 trim=64 cmpen=0

* supplies and bench reference, decoupled with 10 pF at the pin
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vref vref 0 1.2
rref vref vref_in 10
cref vref_in 0 10p

.include ../spice/regtap.spice
.include codes.inc
.include static.inc

* KLU gives the same figures as Sparse in less time.
* gminfactor 3: gmin stepping in steps of 3 instead of 10. Under KLU, which has no
* absolute pivot tolerance, steps of 10 left one deck or another with no operating
* point after small netlist changes.
.options klu gminfactor=3

.control
tran 50n 10u

* currents averaged once settled, from the operating point on
meas tran i_vdd avg i(vvdd) from=5u to=10u
meas tran i_vddl avg i(vvddl) from=5u to=10u
meas tran i_vref avg i(vref) from=5u to=10u
let vdd_ua = -i_vdd * 1e6
let vddl_ua = -i_vddl * 1e6
let vref_ua = -i_vref * 1e6
let current_ua = vdd_ua + vddl_ua + vref_ua
print current_ua vdd_ua vddl_ua vref_ua
.endc

.end
