regtap calibration at midscale
.param vdd=3.3 vddl=1.2

* supplies and bench reference, VDD ramped from zero in 2 us
* The run starts from zero (uic), because with the logic in d_cosim the
* operating point is solved again at every logic change and never settles.
* Ramping VREF or VDDL as well stalled on vref at some corners.
vvdd vdd 0 pwl(0 0 0.1u 0 2.1u {vdd})
vvddl vddl 0 {vddl}
vref vref 0 1.2
rref vref vref_in 10

* 1 MHz clock and enable through 1 kohm
vclk clk_s 0 pulse(0 {vddl} 0.5u 5n 5n 0.495u 1u)
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 3u 0 3.005u {vddl})
ren en_s en 1k

* user code held at 512
vcode0 code0_s 0 pwl(0 0)
rcode0 code0_s code0 1k
vcode1 code1_s 0 pwl(0 0)
rcode1 code1_s code1 1k
vcode2 code2_s 0 pwl(0 0)
rcode2 code2_s code2 1k
vcode3 code3_s 0 pwl(0 0)
rcode3 code3_s code3 1k
vcode4 code4_s 0 pwl(0 0)
rcode4 code4_s code4 1k
vcode5 code5_s 0 pwl(0 0)
rcode5 code5_s code5 1k
vcode6 code6_s 0 pwl(0 0)
rcode6 code6_s code6 1k
vcode7 code7_s 0 pwl(0 0)
rcode7 code7_s code7 1k
vcode8 code8_s 0 pwl(0 0)
rcode8 code8_s code8 1k
vcode9 code9_s 0 pwl(0 {vddl})
rcode9 code9_s code9 1k

.include channel.inc

.options method=gear reltol=1e-4 klu

.control
tran 100n 58u uic

* midscale over the microsecond before the first strobe, trim at its middle code
meas tran t_strobe when v(cmpclk)=0.5 rise=1
let t_settled = t_strobe - 1e-6
meas tran v_before avg v(vout) from=$&t_settled to=$&t_strobe

* midscale once ready has risen, four cycles after the average was applied
meas tran t_ready when v(ready)=0.5 rise=1
let t_end = t_ready + 1e-6
meas tran v_after avg v(vout) from=$&t_ready to=$&t_end

let lsb = 2.4 / 1024
let error_before_lsb = (v_before - 1.2) / lsb
let error_after_lsb = abs(v_after - 1.2) / lsb

* trim code and saturation flag at the end
let trim_code = 0
foreach bit 0 1 2 3 4 5
  let trim_code = trim_code + (v(trim$bit)[length(time) - 1] gt 0.5) * 2^$bit
end
let cal_sat = v(cal_sat)[length(time) - 1] gt 0.5

print error_before_lsb error_after_lsb trim_code cal_sat
.endc

.end
