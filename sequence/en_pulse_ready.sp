regtap sequencing: 0.5 us EN pulse after ready from code 1023
.param vdd=3.3 vddl=1.2 cload=50p code=1023

* supplies and bench reference up from the start
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 10
cvdd vdd 0 10p
vvddl vddl_s 0 {vddl}
rvddl vddl_s vddl 10
cvddl vddl 0 10p
vref vref 0 1.2
rref vref vref_in 10

* EN high, low for 0.5 us from 8 us, once VOUT has settled at code 1023
vclk clk_s 0 pulse(0 {vddl} 0.5u 5n 5n 0.495u 1u)
rclk clk_s clk_b 1k
ven en_s 0 pwl(0 {vddl} 8u {vddl} 8.005u 0 8.5u 0 8.505u {vddl})
ren en_s en_b 1k

.include code.inc
.include channel.inc
* The logic starts calibrated and ready at code 1023, so the run needs no first calibration.
* Its outputs leave the bridges 1 ns after time zero, so VOUT rises to full scale from the powered-down operating point.
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/regtap_cosim_ready.vvp"]

.control
save v(vout) v(ready) v(pwren) v(en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(cal_sat)

* stop once the logic raises ready after the pulse
stop when v(ready) > 0.6 when time > 9u
tran 100n 70u

* code 1023 and ready before the pulse, PWREN down during it
meas tran v_full avg v(vout) from=7u to=8u
meas tran ready_start min v(ready) from=1u to=8u
let ready_before = ready_start gt 0.6
meas tran pwren_pulse max v(pwren) from=8.2u to=8.5u
let pwren_drops = pwren_pulse lt 0.1

* restart after the pulse
meas tran t_pwren when v(pwren)=0.5 rise=1 from=8.5u
meas tran vout_restart_v find v(vout) at=t_pwren
meas tran t_ready when v(ready)=0.6 rise=1 from=9u

* highest output and midscale until the user code is loaded, three cycles before ready
let t_code = t_ready - 3.2u
meas tran vout_peak_v max v(vout) from=$&t_pwren to=$&t_code
let t_settled = t_ready - 3.7u
meas tran v_mid avg v(vout) from=$&t_settled to=$&t_code

let lsb = 2.4 / 1024
let full_error_lsb = (v_full - 1023 * lsb) / lsb
let error_lsb = (v_mid - 1.2) / lsb
let ready_us = (t_ready - 8.5u) * 1e6
let trim_code = 0
foreach bit 0 1 2 3 4 5 6
  let trim_code = trim_code + (v(trim$bit)[length(time) - 1] gt 0.5) * 2^$bit
end
let cal_sat = v(cal_sat)[length(time) - 1] gt 0.5
print vout_peak_v vout_restart_v full_error_lsb error_lsb ready_before pwren_drops ready_us trim_code cal_sat
rusage time totiter traniter tranpoints
.endc

.end
