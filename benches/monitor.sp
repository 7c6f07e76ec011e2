* supply monitor thresholds, delay and current

.param vdd=3.3 vddl=1.2
.include ../spice/supply_monitor.spice
.include ../spice/level_shifter.spice
.include ../spice/level_shifter_single.spice

* ramp VDD from 0 to 3.6 V and back, then step it to {vdd} in 2 us with VDDL still off
vsup vdd_src 0 pwl(0 0 100u 3.6 200u 0 210u 0 212u {vdd} 360u {vdd})
rsup vdd_src vdd 10

* hold VDDL on for the ramp, raise it late at 230 us and dip it to 0.4 V at 300 us
vlog vddl_src 0 pwl(0 {vddl} 200u {vddl} 201u 0 230u 0 240u {vddl}
+ 300u {vddl} 301u 0.4 305u 0.4 306u {vddl} 360u {vddl})
rlog vddl_src vddl 10

* remove VREF from 330 to 345 us
vref vref_src 0 pwl(0 1.2 330u 1.2 331u 0 345u 0 346u 1.2)
rref vref_src vref 1k

* decouple the supplies, estimated 10 pF of wiring and neighbouring blocks each
* Without them the solver stalls on the VDDL dip.
cdecvdd vdd 0 10p
cdecvddl vddl 0 10p

* sense the monitor current in vmon
vmon vdd vdd_mon 0
xdut vdd_mon vddl 0 vref supok clamp clampb supply_monitor

* load with two level shifters, the other 45 clamp inputs and wiring (estimated 250 fF) and a logic input (estimated 10 fF)
xls0 vdd vddl 0 vddl clamp clampb shift0 shiftb0 level_shifter
xls1 vdd vddl 0 0 clamp clampb shift1 level_shifter_single
cclamp clamp 0 250f
csupok supok 0 10f

.tran 20n 360u

* find the thresholds on the VDD ramp, and check that supok is quiet below them
.meas tran early_supok_v max v(supok) from=1u to=70u
.meas tran rise_threshold_v find v(vdd) when v(supok)={vddl/2} rise=1
.meas tran fall_threshold_v find v(vdd) when v(supok)={vddl/2} fall=1 td=100u

* measure the clamp threshold and release delay with VDDL late
.meas tran clamp_threshold_v find v(vddl) when v(clamp)={vdd/2} fall=1 td=230u
.meas tran clamp_fall when v(clamp)={vdd/2} fall=1 td=230u
.meas tran supok_rise when v(supok)={vddl/2} rise=1 td=230u
.meas tran supok_delay_us param='1e6*(supok_rise - clamp_fall)'

* check that the clamp holds the shifter outputs low while VDDL is off or below its threshold
.meas tran shifter_max_v max v(shift0) from=213u to=235u

* average the current at {vdd} with every input good
.meas tran mon_avg avg i(vmon) from=280u to=290u
.meas tran current_ua param='1e6*mon_avg'

* dip VDDL, supok must fall at once and return after the delay
.meas tran dip_low min v(xdut.good) from=301u to=305u
.meas tran dip_clamp_fall when v(clamp)={vdd/2} fall=1 td=305u
.meas tran dip_supok_rise when v(supok)={vddl/2} rise=1 td=305u
.meas tran dip_delay_us param='1e6*(dip_supok_rise - dip_clamp_fall)'
.meas tran dip_drops param='dip_low < 0.1*vdd'

* check that supok falls without VREF
.meas tran vref_low_supok max v(supok) from=333u to=345u
.meas tran vref_drops param='vref_low_supok < 0.1*vddl'

.end
