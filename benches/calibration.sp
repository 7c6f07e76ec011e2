regtap calibration at midscale
.param vdd=3.3 vddl=1.2

* supplies and bench reference, decoupled with 10 pF at the pin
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

* user code held at 512
vcodehigh codehigh_s 0 {vddl}
rcode9 codehigh_s code9 1k
rcode0 0 code0 1k
rcode1 0 code1 1k
rcode2 0 code2 1k
rcode3 0 code3 1k
rcode4 0 code4 1k
rcode5 0 code5 1k
rcode6 0 code6 1k
rcode7 0 code7 1k
rcode8 0 code8 1k

.include logic.inc
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/regtap_cosim.vvp"]

* logic outputs into the shifters through 1 kohm
* The stdcell drivers of the channel bench are left out here, because the 32
* samples would spend a third of their time in them.
rdrv_sel0 sel0_l sel0 1k
rdrv_sel1 sel1_l sel1 1k
rdrv_sel2 sel2_l sel2 1k
rdrv_sel3 sel3_l sel3 1k
rdrv_sel4 sel4_l sel4 1k
rdrv_sel5 sel5_l sel5 1k
rdrv_sel6 sel6_l sel6 1k
rdrv_sel7 sel7_l sel7 1k
rdrv_sel8 sel8_l sel8 1k
rdrv_sel9 sel9_l sel9 1k
rdrv_sel10 sel10_l sel10 1k
rdrv_sel11 sel11_l sel11 1k
rdrv_sel12 sel12_l sel12 1k
rdrv_sel13 sel13_l sel13 1k
rdrv_sel14 sel14_l sel14 1k
rdrv_sel15 sel15_l sel15 1k
rdrv_sel16 sel16_l sel16 1k
rdrv_sel17 sel17_l sel17 1k
rdrv_sel18 sel18_l sel18 1k
rdrv_sel19 sel19_l sel19 1k
rdrv_sel20 sel20_l sel20 1k
rdrv_sel21 sel21_l sel21 1k
rdrv_sel22 sel22_l sel22 1k
rdrv_sel23 sel23_l sel23 1k
rdrv_sel24 sel24_l sel24 1k
rdrv_sel25 sel25_l sel25 1k
rdrv_sel26 sel26_l sel26 1k
rdrv_sel27 sel27_l sel27 1k
rdrv_sel28 sel28_l sel28 1k
rdrv_sel29 sel29_l sel29 1k
rdrv_sel30 sel30_l sel30 1k
rdrv_sel31 sel31_l sel31 1k
rdrv_fine0 fine0_l fine0 1k
rdrv_fine1 fine1_l fine1 1k
rdrv_fine2 fine2_l fine2 1k
rdrv_fine3 fine3_l fine3 1k
rdrv_fine4 fine4_l fine4 1k
rdrv_trim0 trim0_l trim0 1k
rdrv_trim1 trim1_l trim1 1k
rdrv_trim2 trim2_l trim2 1k
rdrv_trim3 trim3_l trim3 1k
rdrv_trim4 trim4_l trim4 1k
rdrv_trim5 trim5_l trim5 1k
rdrv_trim6 trim6_l trim6 1k
rdrv_swap swap_l swap 1k
rdrv_cmpclk cmpclk_l cmpclk 1k
rdrv_cmpen cmpen_l cmpen 1k
rdrv_pwren pwren_l pwren 1k

.include ../spice/regtap.spice
xdut vdd vddl 0 vref_in vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine0 fine1 fine2 fine3 fine4 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ swap cmpclk cmpen pwren cmpout supok regtap
cload vout 0 50p

* XSPICE devices lower trtol to 1. Raising it cut the channel bench's timepoints by 40 % with the same figures.
* At 7 one mismatch sample stopped with a time step too small where the average is loaded, and 5 runs it.
* KLU. Its operating point of two mismatch samples once fell back to a transient that
* failed: the logic's outputs are all low at the operating point, so no tap was selected
* and the string floated. The buffer's power-down pull on the DAC node holds it now.
* gminfactor 3: gmin stepping in steps of 3 instead of 10. Under KLU, which has no
* absolute pivot tolerance, steps of 10 left one deck or another with no operating
* point after small netlist changes.
.options xtrtol=5 klu gminfactor=3

.control
save v(vout) v(en) v(ready) v(cmpclk_l) v(cmpen_l) v(cal_sat) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
tran 100n 49.5u

* midscale over the microsecond before the first strobe, trim at its middle code
meas tran t_strobe when v(cmpclk_l)=0.5 rise=1
let t_settled = t_strobe - 1e-6
meas tran v_before avg v(vout) from=$&t_settled to=$&t_strobe

* midscale once ready has risen, four cycles after the average was applied
meas tran t_ready when v(ready)=0.5 rise=1
let t_end = t_ready + 1e-6
meas tran v_after avg v(vout) from=$&t_ready to=$&t_end

* highest output from power-up to ready
meas tran t_en when v(en)=0.5 rise=1
meas tran vout_peak_v max v(vout) from=$&t_en to=$&t_ready

let lsb = 2.4 / 1024
let error_before_lsb = (v_before - 1.2) / lsb
let error_signed_lsb = (v_after - 1.2) / lsb
let error_after_lsb = abs(error_signed_lsb)

* trim code in half steps and saturation flag at the end
let trim_code = 0
foreach bit 0 1 2 3 4 5 6
  let trim_code = trim_code + (v(trim$bit)[length(time) - 1] gt 0.5) * 2^$bit
end
let cal_sat = v(cal_sat)[length(time) - 1] gt 0.5
print error_before_lsb error_after_lsb error_signed_lsb vout_peak_v trim_code cal_sat
rusage time totiter traniter tranpoints
.endc

.end
