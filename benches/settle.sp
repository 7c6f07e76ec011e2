* regtap step settling and slew

.param vdd=3.3 vddl=1.2
.include ../spice/string_dac.spice
.include ../spice/buffer.spice
.include ../spice/feedback.spice
.include ../spice/trim_dac.spice
.include ../spice/comparator.spice
.include ../spice/level_shifter.spice
.include ../spice/bias.spice
.include ../spice/supply_monitor.spice
.include ../spice/regtap.spice

* supplies and reference, decoupled with 10 pF at the pin, from the operating point at code 480
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vref refsrc 0 1.2
rref refsrc vref 10
cref vref 0 10p

* static logic: trim 64, swap low, comparator off, power on
vlo losrc 0 0
vhi hisrc 0 {vddl}
rtrim0 losrc trim0 1k
rtrim1 losrc trim1 1k
rtrim2 losrc trim2 1k
rtrim3 losrc trim3 1k
rtrim4 losrc trim4 1k
rtrim5 losrc trim5 1k
rtrim6 hisrc trim6 1k
rswap losrc swap 1k
rclk losrc cmpclk 1k
rcmpen losrc cmpen 1k
rpwren hisrc pwren 1k

* code 480 until 5 us, 544, back to 480 at 10 us, then 32 at 15 us and 1000 at 20 us
rsel0 losrc sel0 1k
vsel1 sel1src 0 pwl(0 0 15u 0 15.005u {vddl} 20u {vddl} 20.005u 0)
rsel1 sel1src sel1 1k
rsel2 losrc sel2 1k
rsel3 losrc sel3 1k
rsel4 losrc sel4 1k
rsel5 losrc sel5 1k
rsel6 losrc sel6 1k
rsel7 losrc sel7 1k
rsel8 losrc sel8 1k
rsel9 losrc sel9 1k
rsel10 losrc sel10 1k
rsel11 losrc sel11 1k
rsel12 losrc sel12 1k
rsel13 losrc sel13 1k
rsel14 losrc sel14 1k
vsel15 sel15src 0 pwl(0 {vddl} 5u {vddl} 5.005u 0 10u 0 10.005u {vddl} 15u {vddl} 15.005u 0)
rsel15 sel15src sel15 1k
rsel16 losrc sel16 1k
vsel17 sel17src 0 pwl(0 0 5u 0 5.005u {vddl} 10u {vddl} 10.005u 0)
rsel17 sel17src sel17 1k
rsel18 losrc sel18 1k
rsel19 losrc sel19 1k
rsel20 losrc sel20 1k
rsel21 losrc sel21 1k
rsel22 losrc sel22 1k
rsel23 losrc sel23 1k
rsel24 losrc sel24 1k
rsel25 losrc sel25 1k
rsel26 losrc sel26 1k
rsel27 losrc sel27 1k
rsel28 losrc sel28 1k
rsel29 losrc sel29 1k
rsel30 losrc sel30 1k
vsel31 sel31src 0 pwl(0 0 20u 0 20.005u {vddl})
rsel31 sel31src sel31 1k
rfine0 losrc fine0 1k
rfine1 losrc fine1 1k
rfine2 losrc fine2 1k
vfine3 fine3src 0 pwl(0 0 20u 0 20.005u {vddl})
rfine3 fine3src fine3 1k
rfine4 losrc fine4 1k

* channel and load
xdut vdd vddl 0 vref vout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 fine0 fine1 fine2 fine3 fine4 trim0 trim1 trim2 trim3 trim4 trim5 trim6 swap cmpclk cmpen pwren cmpout supok regtap
cl vout 0 50p

* KLU gives the same figures as Sparse in less time.
* gminfactor 3: gmin stepping in steps of 3 instead of 10. Under KLU, which has no
* absolute pivot tolerance, steps of 10 left one deck or another with no operating
* point after small netlist changes.
.options klu gminfactor=3

.control
save v(vout)
tran 20n 25u

* write the output for the datasheet curves
wrdata settle_wave.txt v(vout)

* final values at the end of each hold
meas tran v480 find v(vout) at=4.9u
meas tran v544 find v(vout) at=9.9u
meas tran v480b find v(vout) at=14.9u
meas tran v32 find v(vout) at=19.9u
meas tran v1000 find v(vout) at=24.9u

* last exit from 0.5 LSB of the final value
let tol = 1.172e-3
let err_up = abs(v(vout) - v544)
let err_down = abs(v(vout) - v480b)
meas tran tup when err_up=tol cross=last from=5u to=9.9u
meas tran tdown when err_down=tol cross=last from=10u to=14.9u
let settle_up_us = (tup - 5u)*1e6
let settle_down_us = (tdown - 10u)*1e6
let settle_us = max(settle_up_us, settle_down_us)

* slew from 20 to 80 percent of the large step
let v20 = v32 + 0.2*(v1000 - v32)
let v80 = v32 + 0.8*(v1000 - v32)
meas tran t20 when v(vout)=v20 rise=1 from=20u
meas tran t80 when v(vout)=v80 rise=1 from=20u
let slew_v_per_us = (v80 - v20)/(t80 - t20)/1e6

echo "vout_480 = $&v480"
echo "vout_544 = $&v544"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "settle_us = $&settle_us"
echo "slew_v_per_us = $&slew_v_per_us"
.endc

.end
