regtap sequencing: calibration just above the VDD-good threshold, then VDD at 3.6 V
.param vdd=3.3 vddl=1.2 cload=50p code=512

* VDD from 2.70 V up 20 mV/us to 2.88 V, just past SUPOK rising, then to 3.6 V in 2 us at 60 us
vvdd vdd_s 0 pwl(0 2.7 1u 2.7 10u 2.88 60u 2.88 62u 3.6)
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
tran 100n 66u

* calibration at the threshold
meas tran t_supok when v(supok)=0.5 rise=1
meas tran vdd_supok_v find v(vdd) at=t_supok
meas tran t_pwren when v(pwren)=0.5 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran vout_peak_v max v(vout) from=$&t_pwren to=$&t_ready
let t_settled = t_ready - 1u
meas tran v_low avg v(vout) from=$&t_settled to=$&t_ready

* same trim with VDD at 3.6 V
meas tran v_high avg v(vout) from=65u to=66u
meas tran supok_high min v(supok) from=60u to=66u
let supok_held = supok_high gt 0.5

let lsb = 2.4 / 1024
let error_low_lsb = (v_low - 1.2) / lsb
let error_lsb = (v_high - 1.2) / lsb
let ready_before_raise = t_ready lt 60u
let trim_code = 0
foreach bit 0 1 2 3 4 5 6
  let trim_code = trim_code + (v(trim$bit)[length(time) - 1] gt 0.5) * 2^$bit
end
let cal_sat = v(cal_sat)[length(time) - 1] gt 0.5
print vout_peak_v error_lsb error_low_lsb vdd_supok_v ready_before_raise supok_held trim_code cal_sat
rusage time totiter traniter tranpoints
.endc

.end
