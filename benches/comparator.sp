* comparator delay, noise and current

.param vdd=3.3 vddl=1.2
.param vcm=1.2 span=1.5m
.include ../spice/comparator.spice

* feed the supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
vlog vddl_src 0 {vddl}
rlog vddl_src vddl 10

* decouple the supplies, estimated 10 pF of wiring and neighbouring blocks each
* Without them a strobe edge stopped the run with a time step too small on vdd at fs, -40 C.
cdecvdd vdd 0 10p
cdecvddl vddl 0 10p

* sink an ideal 5 uA from ibias
iref 0 sinkref 5u
xnref sinkref sinkref 0 0 sg13_hv_nmos w=2u l=2u
xnsink ibias sinkref 0 0 sg13_hv_nmos w=2u l=2u

* drive the inputs
* Four strobes at +/-10 mV give the delay. Then ina ramps up through the trip point, 0.1 mV a strobe.
vina ina_src 0 pwl(0 {vcm} 2.6u {vcm} 2.61u {vcm+10m} 3.6u {vcm+10m} 3.61u {vcm-10m}
+ 4.6u {vcm-10m} 4.61u {vcm+10m} 5.6u {vcm+10m} 5.61u {vcm-10m}
+ 6.6u {vcm-10m} 6.61u {vcm-span} 36.6u {vcm+span}) ac 1
rina ina_src ina 1k
vinb inb_src 0 {vcm}
rinb inb_src inb 1k

* drive the controls at VDD level with 5 ns edges
vclk clk_src 0 pulse(0 {vdd} 3u 5n 5n 495n 1u)
rclk clk_src clkh 1k
rswap 0 swaph 1k
vswapb swapb_src 0 {vdd}
rswapb swapb_src swaphb 1k
ven en_src 0 pwl(0 {vdd} 38u {vdd} 38.005u 0)
ren en_src enh 1k

xdut vdd vddl 0 ina inb swaph swaphb clkh enh ibias out comparator

* load with a logic input, estimated 10 fF
cout out 0 10f

* measure the delay at 10 mV overdrive
.meas tran up_delay trig v(clkh) val={vdd/2} td=4.9u rise=1 targ v(out) val={vddl/2} td=4.9u rise=1
.meas tran down_delay trig v(clkh) val={vdd/2} td=5.9u rise=1 targ v(out) val={vddl/2} td=5.9u fall=1

* measure the delay at the trip point, with less than one ramp step of overdrive
.meas tran trip_low find par('v(ina)-v(inb)') when v(out)={vddl/2} rise=1 td=7u
.meas tran trip_mv param='1e3*trip_low'
.meas tran flip_low when v(out)={vddl/2} rise=1 td=7u
.meas tran trip_delay param='flip_low - floor((flip_low - 3u)/1u)*1u - 3.0025u'
.meas tran decision_ns param='1e9*max(max(up_delay, down_delay), trip_delay)'

* average the supply current, enabled and disabled
.meas tran on_avg avg i(vsup) from=36u to=37u
.meas tran on_ua param='-1e6*on_avg'
.meas tran off_avg avg i(vsup) from=39u to=40u
.meas tran off_na param='-1e9*off_avg'

.control
set noaskquit

* Take the noise of the preamp at the operating point and refer it to the input by the low-frequency gain.
* The latch is clocked, so this is an estimate.
noise v(xdut.pa, xdut.pb) vina dec 20 1k 10g
ac dec 1 1k 1k
let gain = abs(v(xdut.pa) - v(xdut.pb))
let noise_uv = 1e6 * noise2.onoise_total / gain
let preamp_gain = gain
echo "preamp_gain = $&preamp_gain"
echo "noise_uv = $&noise_uv"

* run the strobes and the ramp
tran 5n 40u
quit
.endc

.end
