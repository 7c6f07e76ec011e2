regtap sequencing: VDD rising after EN
.param vdd=3.3 vddl=1.2 cload=50p code=512

* VDD from 2 us in 2 us, VDDL and VREF up from the start
vvdd vdd_s 0 pwl(0 0 2u 0 4u {vdd})
rvdd vdd_s vdd 10
cvdd vdd 0 10p
vvddl vddl_s 0 {vddl}
rvddl vddl_s vddl 10
cvddl vddl 0 10p
vref vref 0 1.2
rref vref vref_in 10

* 1 MHz clock, EN high from the start
vclk clk_s 0 pulse(0 {vddl} 0.5u 5n 5n 0.495u 1u)
rclk clk_s clk_b 1k
ven en_s 0 {vddl}
ren en_s en_b 1k

.include code.inc
.include channel.inc
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/regtap_cosim.vvp"]

.control
save v(vout) v(ready) v(pwren) v(supok) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(cal_sat)

* stop once the logic raises ready
stop when v(ready) > 0.6
tran 100n 75u

* output from PWREN to ready
meas tran t_vdd when v(vdd)=2.97 rise=1
meas tran t_supok when v(supok)=0.5 rise=1
meas tran t_pwren when v(pwren)=0.5 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran vout_peak_v max v(vout) from=$&t_pwren to=$&t_ready
let t_settled = t_ready - 1u
meas tran v_ready avg v(vout) from=$&t_settled to=$&t_ready

let lsb = 2.4 / 1024
let error_lsb = (v_ready - 1.2) / lsb
let supok_us = (t_supok - t_vdd) * 1e6
let ready_us = (t_ready - t_vdd) * 1e6
let trim_code = 0
foreach bit 0 1 2 3 4 5 6
  let trim_code = trim_code + (v(trim$bit)[length(time) - 1] gt 0.5) * 2^$bit
end
let cal_sat = v(cal_sat)[length(time) - 1] gt 0.5
print vout_peak_v error_lsb supok_us ready_us trim_code cal_sat
rusage time totiter traniter tranpoints
.endc

.end
