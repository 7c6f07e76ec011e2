regtap sequencing: VDDL dip to 0.4 V after ready, logic from a random state
.param vdd=3.3 vddl=1.2 cload=50p code=512

* supplies and bench reference up from the start, VDDL down to 0.4 V for 4 us at 12 us
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 10
cvdd vdd 0 10p
vvddl vddl_s 0 pwl(0 {vddl} 12u {vddl} 13u 0.4 17u 0.4 18u {vddl})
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

* The logic starts from its random state with every supply good and reaches ready within nine cycles.
* stop once the logic raises ready after the dip
stop when v(ready) > 0.6 when time > 13u
tran 100n 90u

* ready before the dip
meas tran ready_start max v(ready) from=11u to=12u
let ready_before = ready_start gt 0.6

* SUPOK, PWREN and ready during the dip
meas tran supok_dip max v(supok) from=14u to=17u
meas tran ready_dip max v(ready) from=14u to=17u
let supok_drops = supok_dip lt 0.1
let ready_drops = ready_dip lt 0.1

* second calibration, PWREN back to ready
meas tran t_supok2 when v(supok)=0.5 rise=1 from=13u
meas tran t_pwren2 when v(pwren)=0.5 rise=1 from=13u
meas tran t_ready2 when v(ready)=0.6 rise=1 from=13u
meas tran vout_peak_v max v(vout) from=$&t_pwren2 to=$&t_ready2
let t_settled = t_ready2 - 1u
meas tran v_ready2 avg v(vout) from=$&t_settled to=$&t_ready2

* selected taps and reference current from the dip on, the random start aside
let vdd_half = v(vdd) / 2
let after = time gt 12u
let taps = (v(xdut.selh0) gt vdd_half) + (v(xdut.selh1) gt vdd_half) + (v(xdut.selh2) gt vdd_half) + (v(xdut.selh3) gt vdd_half) + (v(xdut.selh4) gt vdd_half) + (v(xdut.selh5) gt vdd_half) + (v(xdut.selh6) gt vdd_half) + (v(xdut.selh7) gt vdd_half) + (v(xdut.selh8) gt vdd_half) + (v(xdut.selh9) gt vdd_half) + (v(xdut.selh10) gt vdd_half) + (v(xdut.selh11) gt vdd_half) + (v(xdut.selh12) gt vdd_half) + (v(xdut.selh13) gt vdd_half) + (v(xdut.selh14) gt vdd_half) + (v(xdut.selh15) gt vdd_half) + (v(xdut.selh16) gt vdd_half) + (v(xdut.selh17) gt vdd_half) + (v(xdut.selh18) gt vdd_half) + (v(xdut.selh19) gt vdd_half) + (v(xdut.selh20) gt vdd_half) + (v(xdut.selh21) gt vdd_half) + (v(xdut.selh22) gt vdd_half) + (v(xdut.selh23) gt vdd_half) + (v(xdut.selh24) gt vdd_half) + (v(xdut.selh25) gt vdd_half) + (v(xdut.selh26) gt vdd_half) + (v(xdut.selh27) gt vdd_half) + (v(xdut.selh28) gt vdd_half) + (v(xdut.selh29) gt vdd_half) + (v(xdut.selh30) gt vdd_half) + (v(xdut.selh31) gt vdd_half)
let taps_after = vecmax(taps * after)
meas tran iref_after min i(vref) from=12u
let iref_after_ua = -iref_after * 1e6

let lsb = 2.4 / 1024
let error_lsb = (v_ready2 - 1.2) / lsb
let supok_us = (t_supok2 - 18u) * 1e6
let recal_us = (t_ready2 - 18u) * 1e6
let trim_code = 0
foreach bit 0 1 2 3 4 5 6
  let trim_code = trim_code + (v(trim$bit)[length(time) - 1] gt 0.5) * 2^$bit
end
let cal_sat = v(cal_sat)[length(time) - 1] gt 0.5
print vout_peak_v error_lsb ready_before supok_drops ready_drops supok_us recal_us taps_after iref_after_ua trim_code cal_sat
rusage time totiter traniter tranpoints
.endc

.end
