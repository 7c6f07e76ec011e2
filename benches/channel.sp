regtap channel: calibration and code tracking
.param vdd=3.3 vddl=1.2 cload=50p

* supplies and bench reference, decoupled with 10 pF at the pin, up from the start
* The run starts from the operating point with EN low, where the logic holds its reset state.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vref vref 0 1.2
rref vref vref_in 10
cref vref_in 0 10p

* 1 MHz clock and enable through 1 kohm
* The clock reaches only the logic's input bridge, whose threshold at VDDL/2 makes its edges,
* rising at 0.5025 us as a 5 ns pulse edge would. A sine sets no breakpoints, where the
* pulse's corners cost about 30 timepoints a cycle in which the logic changes nothing.
vclk clk_s 0 sin({vddl/2} {vddl/2} 1meg 0 0 -180.9)
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 1u 0 1.005u {vddl})
ren en_s en 1k

* user code: 1000, then 32 at 59 us and 528 at 69 us
vcode0 code0_s 0 pwl(0 0)
rcode0 code0_s code0 1k
vcode1 code1_s 0 pwl(0 0)
rcode1 code1_s code1 1k
vcode2 code2_s 0 pwl(0 0)
rcode2 code2_s code2 1k
vcode3 code3_s 0 pwl(0 {vddl} 59u {vddl} 59.005u 0)
rcode3 code3_s code3 1k
vcode4 code4_s 0 pwl(0 0 69u 0 69.005u {vddl})
rcode4 code4_s code4 1k
vcode5 code5_s 0 pwl(0 {vddl} 69u {vddl} 69.005u 0)
rcode5 code5_s code5 1k
vcode6 code6_s 0 pwl(0 {vddl} 59u {vddl} 59.005u 0)
rcode6 code6_s code6 1k
vcode7 code7_s 0 pwl(0 {vddl} 59u {vddl} 59.005u 0)
rcode7 code7_s code7 1k
vcode8 code8_s 0 pwl(0 {vddl} 59u {vddl} 59.005u 0)
rcode8 code8_s code8 1k
vcode9 code9_s 0 pwl(0 {vddl} 59u {vddl} 59.005u 0 69u 0 69.005u {vddl})
rcode9 code9_s code9 1k

.include channel.inc
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/regtap_cosim.vvp"]

* XSPICE devices lower trtol to 1. Restoring 7 cut the timepoints by 40 % with the same figures.
* KLU gives the same figures as Sparse in less time.
* gminfactor 3: gmin stepping in steps of 3 instead of 10. Under KLU, which has no
* absolute pivot tolerance, steps of 10 left one deck or another with no operating
* point after small netlist changes.
.options xtrtol=7 klu gminfactor=3


.control
tran 100n 78u

* write the output and the trim code for the datasheet curves
wrdata channel_wave.txt v(vout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)

* settled output at each code
meas tran t_en when v(en)=0.5 rise=1
meas tran t_ready when v(ready)=0.5 rise=1
meas tran v1000 avg v(vout) from=56u to=58u
meas tran v32 avg v(vout) from=66u to=68u
meas tran v528 avg v(vout) from=76u to=78u

* enable to within 0.5 LSB of the settled output at code 1000
let outside = (abs(v(vout) - v1000) gt 1.172e-3) * (time gt t_en) * (time lt 58e-6)
let t_settled = vecmax(outside * time)
let ready_us = (max(t_settled, t_ready) - t_en) * 1e6

* highest output from power-up to the end of calibration, before the user code is applied
meas tran t_cal_end when v(cmpen)=0.5 fall=1
meas tran vout_peak_v max v(vout) from=$&t_en to=$&t_cal_end

* tracking error over the three codes
let lsb = 2.4 / 1024
let error1000_lsb = (v1000 - 1000 * lsb) / lsb
let error32_lsb = (v32 - 32 * lsb) / lsb
let error528_lsb = (v528 - 528 * lsb) / lsb
let track_error_lsb = max(max(abs(error1000_lsb), abs(error32_lsb)), abs(error528_lsb))
let fs_error_pct = abs(v1000 - 1000 * lsb) / (1000 * lsb) * 100

* trim code and saturation flag at the end
let trim_code = 0
foreach bit 0 1 2 3 4 5 6
  let trim_code = trim_code + (v(trim$bit)[length(time) - 1] gt 0.5) * 2^$bit
end
let cal_sat = v(cal_sat)[length(time) - 1] gt 0.5

print ready_us track_error_lsb fs_error_pct error1000_lsb error32_lsb error528_lsb vout_peak_v trim_code cal_sat
rusage time totiter traniter tranpoints
.endc

.end
