* level shifter delay and flip test

.param vdd=3.3 vddl=1.2
.include ../spice/level_shifter.spice
.include ../spice/level_shifter_single.spice

* feed the supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
vlog vddl_src 0 {vddl}
rlog vddl_src vddl 10

* toggle the inputs at 1 MHz, one inverted
vin0 in0_src 0 pulse(0 {vddl} 1u 5n 5n 495n 1u)
rin0 in0_src in0 1k
vin1 in1_src 0 pulse({vddl} 0 1u 5n 5n 495n 1u)
rin1 in1_src in1 1k

* assert the clamp for the last microsecond
vclamp clamp_src 0 pwl(0 0 4u 0 4.005u {vdd})
rclamp clamp_src clamp 1k
vclampb clampb_src 0 pwl(0 {vdd} 4u {vdd} 4.005u 0)
rclampb clampb_src clampb 1k

xls0 vdd vddl 0 in0 clamp clampb out0 outb0 level_shifter
xls1 vdd vddl 0 in1 clamp clampb out1 level_shifter_single

* load out0 and outb0 as FINE0 and its complement
* Each drives 16 tree gates of 2/0.45. The wire is finehb0's 40.6 fF from the extracted
* string, the larger of the pair, with the Metal3 line of about 90 um along the tree.
xload0 0 out0 0 0 sg13_hv_nmos w=2u l=0.45u m=16
xloadb0 0 outb0 0 0 sg13_hv_nmos w=2u l=0.45u m=16
cw0 out0 0 41f
cwb0 outb0 0 41f

* load out1 as a SEL
* It drives both 8/0.45 gates of a coarse tap-switch pair. The wire is selh0's 4.7 fF
* from the extracted string plus the 20 fF route estimated in the channel.
xload1 0 out1 0 0 sg13_hv_nmos w=8u l=0.45u m=2
cw1 out1 0 25f

.tran 1n 5u

* measure the delays in the second cycle
.meas tran rise0 trig v(in0) val={vddl/2} td=1.9u rise=1 targ v(out0) val={vdd/2} td=1.9u rise=1
.meas tran fall0 trig v(in0) val={vddl/2} td=1.9u fall=1 targ v(out0) val={vdd/2} td=1.9u fall=1
.meas tran rise1 trig v(in1) val={vddl/2} td=1.9u rise=1 targ v(out1) val={vdd/2} td=1.9u rise=1
.meas tran fall1 trig v(in1) val={vddl/2} td=1.9u fall=1 targ v(out1) val={vdd/2} td=1.9u fall=1
.meas tran delay_ns param='1e9*max(max(rise0, fall0), max(rise1, fall1))'

* check the levels at the end of each half period and under clamp
.meas tran high0 find v(out0) at=3.45u
.meas tran low0 find v(out0) at=3.95u
.meas tran high1 find v(out1) at=3.95u
.meas tran low1 find v(out1) at=3.45u
.meas tran lowb0 find v(outb0) at=3.45u
.meas tran clamp0 find v(out0) at=4.4u
.meas tran clamp1 find v(out1) at=4.9u
.meas tran clampb0 find v(outb0) at=4.4u
.meas tran flips param='(min(high0, high1) > 0.9*vdd) * (max(max(low0, low1), lowb0) < 0.1*vdd)'
.meas tran clamp_ok param='(max(clamp0, clamp1) < 0.1*vdd) * (clampb0 > 0.9*vdd)'

* average the static current of both with the inputs steady
.meas tran static_avg avg i(vsup) from=3.2u to=3.45u
.meas tran static_na param='-1e9*static_avg'

.end
