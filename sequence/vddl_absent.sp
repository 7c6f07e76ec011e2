regtap sequencing: VDD up with VDDL absent
.param vdd=3.3 vddl=1.2 cload=50p code=512

* VDD from 1 us in 2 us, VDDL held at zero, VREF up from the start
vvdd vdd_s 0 pwl(0 0 1u 0 3u {vdd})
rvdd vdd_s vdd 10
cvdd vdd 0 10p
vvddl vddl_s 0 0
rvddl vddl_s vddl 10
cvddl vddl 0 10p
vref vref 0 1.2
rref vref vref_in 10

* clock and EN from the bench, dead behind their VDDL buffers
vclk clk_s 0 pulse(0 {vddl} 0.5u 5n 5n 0.495u 1u)
rclk clk_s clk_b 1k
ven en_s 0 {vddl}
ren en_s en_b 1k

.include code.inc
.include channel.inc
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/regtap_cosim_random.vvp"]

.control
save v(vout) v(vdd) v(xdut.clamp) i(vref) v(xdut.selh0) v(xdut.selh1) v(xdut.selh2) v(xdut.selh3) v(xdut.selh4) v(xdut.selh5) v(xdut.selh6) v(xdut.selh7) v(xdut.selh8) v(xdut.selh9) v(xdut.selh10) v(xdut.selh11) v(xdut.selh12) v(xdut.selh13) v(xdut.selh14) v(xdut.selh15) v(xdut.selh16) v(xdut.selh17) v(xdut.selh18) v(xdut.selh19) v(xdut.selh20) v(xdut.selh21) v(xdut.selh22) v(xdut.selh23) v(xdut.selh24) v(xdut.selh25) v(xdut.selh26) v(xdut.selh27) v(xdut.selh28) v(xdut.selh29) v(xdut.selh30) v(xdut.selh31) v(xdut.fineh0) v(xdut.fineh1) v(xdut.fineh2) v(xdut.fineh3) v(xdut.fineh4) v(xdut.trimh0) v(xdut.trimh1) v(xdut.trimh2) v(xdut.trimh3) v(xdut.trimh4) v(xdut.trimh5) v(xdut.trimh6) v(xdut.swaph) v(xdut.clkh) v(xdut.cmpenh) v(xdut.enh)
tran 50n 12u

* reference current and output once VDD is up
meas tran iref avg i(vref) from=6u to=12u
meas tran iref_peak min i(vref) from=1u to=12u
meas tran vout_max max v(vout) from=1u to=12u
let iref_ua = -iref * 1e6
let iref_peak_ua = -iref_peak * 1e6
let vout_v = vout_max

* every shifter output while the clamp holds, from VDD at 1.5 V
let vdd_half = v(vdd) / 2
let late = time gt 2e-6
let shifter_max = 0
foreach node selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14 selh15 selh16 selh17 selh18 selh19 selh20 selh21 selh22 selh23 selh24 selh25 selh26 selh27 selh28 selh29 selh30 selh31 fineh0 fineh1 fineh2 fineh3 fineh4 trimh0 trimh1 trimh2 trimh3 trimh4 trimh5 trimh6 swaph clkh cmpenh enh
  let shifter_max = max(shifter_max, vecmax(v(xdut.$node) * late))
end
let shifter_max_v = shifter_max
let taps = ((v(xdut.selh0) gt vdd_half) + (v(xdut.selh1) gt vdd_half) + (v(xdut.selh2) gt vdd_half) + (v(xdut.selh3) gt vdd_half) + (v(xdut.selh4) gt vdd_half) + (v(xdut.selh5) gt vdd_half) + (v(xdut.selh6) gt vdd_half) + (v(xdut.selh7) gt vdd_half) + (v(xdut.selh8) gt vdd_half) + (v(xdut.selh9) gt vdd_half) + (v(xdut.selh10) gt vdd_half) + (v(xdut.selh11) gt vdd_half) + (v(xdut.selh12) gt vdd_half) + (v(xdut.selh13) gt vdd_half) + (v(xdut.selh14) gt vdd_half) + (v(xdut.selh15) gt vdd_half) + (v(xdut.selh16) gt vdd_half) + (v(xdut.selh17) gt vdd_half) + (v(xdut.selh18) gt vdd_half) + (v(xdut.selh19) gt vdd_half) + (v(xdut.selh20) gt vdd_half) + (v(xdut.selh21) gt vdd_half) + (v(xdut.selh22) gt vdd_half) + (v(xdut.selh23) gt vdd_half) + (v(xdut.selh24) gt vdd_half) + (v(xdut.selh25) gt vdd_half) + (v(xdut.selh26) gt vdd_half) + (v(xdut.selh27) gt vdd_half) + (v(xdut.selh28) gt vdd_half) + (v(xdut.selh29) gt vdd_half) + (v(xdut.selh30) gt vdd_half) + (v(xdut.selh31) gt vdd_half)) * late
let taps_on = vecmax(taps)
meas tran clamp_v find v(xdut.clamp) at=12u
print iref_ua iref_peak_ua vout_v shifter_max_v taps_on clamp_v
rusage time totiter traniter tranpoints
.endc

.end
