regtap sequencing: VDDL rising after VDD, logic from a random state
.param vdd=3.3 vddl=1.2 cload=50p code=512

* VREF up from the start, VDD from 1 us in 2 us, VDDL from 8 us in 2 us
* The run starts with both supplies at zero, because the operating point with VDD up and VDDL absent does not converge.
vvdd vdd_s 0 pwl(0 0 1u 0 3u {vdd})
rvdd vdd_s vdd 10
cvdd vdd 0 10p
vvddl vddl_s 0 pwl(0 0 8u 0 10u {vddl})
rvddl vddl_s vddl 10
cvddl vddl 0 10p
vref vref 0 1.2
rref vref vref_in 10

* 1 MHz clock and EN through their VDDL buffers, so both start with VDDL
vclk clk_s 0 pulse(0 {vddl} 0.5u 5n 5n 0.495u 1u)
rclk clk_s clk_b 1k
ven en_s 0 {vddl}
ren en_s en_b 1k

.include code.inc
.include channel.inc
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/regtap_cosim_random.vvp"]

.control
save v(vout) v(ready) v(pwren) v(supok) v(vdd) v(vddl) i(vref) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(cal_sat) v(xdut.selh0) v(xdut.selh1) v(xdut.selh2) v(xdut.selh3) v(xdut.selh4) v(xdut.selh5) v(xdut.selh6) v(xdut.selh7) v(xdut.selh8) v(xdut.selh9) v(xdut.selh10) v(xdut.selh11) v(xdut.selh12) v(xdut.selh13) v(xdut.selh14) v(xdut.selh15) v(xdut.selh16) v(xdut.selh17) v(xdut.selh18) v(xdut.selh19) v(xdut.selh20) v(xdut.selh21) v(xdut.selh22) v(xdut.selh23) v(xdut.selh24) v(xdut.selh25) v(xdut.selh26) v(xdut.selh27) v(xdut.selh28) v(xdut.selh29) v(xdut.selh30) v(xdut.selh31)

* stop once the logic raises ready
stop when v(ready) > 0.6
tran 100n 85u

* output from the first PWREN rise to ready
meas tran t_vddl when v(vddl)=1.0 rise=1
meas tran t_supok when v(supok)=0.5 rise=1
meas tran t_pwren when v(pwren)=0.5 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran vout_peak_v max v(vout) from=$&t_pwren to=$&t_ready
let t_settled = t_ready - 1u
meas tran v_ready avg v(vout) from=$&t_settled to=$&t_ready

* selected taps once VDD is above 1.5 V, reference current over the whole run
let vdd_half = v(vdd) / 2
let taps = ((v(xdut.selh0) gt vdd_half) + (v(xdut.selh1) gt vdd_half) + (v(xdut.selh2) gt vdd_half) + (v(xdut.selh3) gt vdd_half) + (v(xdut.selh4) gt vdd_half) + (v(xdut.selh5) gt vdd_half) + (v(xdut.selh6) gt vdd_half) + (v(xdut.selh7) gt vdd_half) + (v(xdut.selh8) gt vdd_half) + (v(xdut.selh9) gt vdd_half) + (v(xdut.selh10) gt vdd_half) + (v(xdut.selh11) gt vdd_half) + (v(xdut.selh12) gt vdd_half) + (v(xdut.selh13) gt vdd_half) + (v(xdut.selh14) gt vdd_half) + (v(xdut.selh15) gt vdd_half) + (v(xdut.selh16) gt vdd_half) + (v(xdut.selh17) gt vdd_half) + (v(xdut.selh18) gt vdd_half) + (v(xdut.selh19) gt vdd_half) + (v(xdut.selh20) gt vdd_half) + (v(xdut.selh21) gt vdd_half) + (v(xdut.selh22) gt vdd_half) + (v(xdut.selh23) gt vdd_half) + (v(xdut.selh24) gt vdd_half) + (v(xdut.selh25) gt vdd_half) + (v(xdut.selh26) gt vdd_half) + (v(xdut.selh27) gt vdd_half) + (v(xdut.selh28) gt vdd_half) + (v(xdut.selh29) gt vdd_half) + (v(xdut.selh30) gt vdd_half) + (v(xdut.selh31) gt vdd_half)) * (v(vdd) gt 1.5)
let taps_max = vecmax(taps)
meas tran iref_peak min i(vref)
let iref_peak_ua = -iref_peak * 1e6

let lsb = 2.4 / 1024
let error_lsb = (v_ready - 1.2) / lsb
let pwren_us = (t_pwren - t_vddl) * 1e6
let ready_us = (t_ready - t_vddl) * 1e6
let trim_code = 0
foreach bit 0 1 2 3 4 5 6
  let trim_code = trim_code + (v(trim$bit)[length(time) - 1] gt 0.5) * 2^$bit
end
let cal_sat = v(cal_sat)[length(time) - 1] gt 0.5
print vout_peak_v error_lsb taps_max iref_peak_ua pwren_us ready_us trim_code cal_sat
rusage time totiter traniter tranpoints
.endc

.end
