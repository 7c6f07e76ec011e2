* regtap bias start-up

.param vdd=3.3 vddl=1.2
.include ../spice/bias.spice
.include ../spice/trim_dac.spice
.include ../spice/buffer.spice
.include ../spice/feedback.spice
.include ../spice/comparator.spice

* VDD comes up with EN low and EN rises at 5 us; then VDD drops and ramps
* again from 25 to 27 us with EN high. The run starts from VDD at zero.
vdd vdd 0 pwl(0 0 1u {vdd} 20u {vdd} 21u 0 25u 0 27u {vdd})
vddl vddl 0 {vddl}
ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd} 20u {vdd} 21u 0 25u 0 27u {vdd})
ren ensrc enh 1k

* buffer around the DAC node
vin insrc 0 0.6
rin insrc dac 300k
cl out 0 50p

* trim code 64, levels follow VDD
rt0 0 t0 1k
rt1 0 t1 1k
rt2 0 t2 1k
rt3 0 t3 1k
rt4 0 t4 1k
rt5 0 t5 1k
rt6 vdd t6 1k
rtb0 vdd tb0 1k
rtb1 vdd tb1 1k
rtb2 vdd tb2 1k
rtb3 vdd tb3 1k
rtb4 vdd tb4 1k
rtb5 vdd tb5 1k
rtb6 0 tb6 1k

* comparator idle, inputs at 1.2 V, clock low
vcm cmsrc 0 1.2
rina cmsrc ina 1k
rinb cmsrc inb 1k
rsw 0 swaph 1k
rswb vdd swaphb 1k
rclk 0 clkh 1k

* current probe on the buffer bias line
vprobe ibuf ibufb 0

xbias vdd 0 enh ibuf itrim icmp bias
xtrim vdd 0 enh itrim t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 trimp trimn trim_dac
xbuf vdd 0 dac fb out enh ibufb trimp trimn buffer
xfb out fb 0 feedback
xcmp vdd vddl 0 ina inb swaph swaphb clkh enh icmp cmpout comparator

.control
save v(out) i(vprobe) v(vdd)
tran 10n 45u

* settled currents at the end of each case
let ib = -i(vprobe)
meas tran ifinal_en avg ib from=18u to=20u
meas tran ifinal_ramp avg ib from=41u to=45u

* last time the current is outside 5 % of its final value
let err_en = abs(ib - ifinal_en)/ifinal_en
let err_ramp = abs(ib - ifinal_ramp)/ifinal_ramp
meas tran ten when err_en=0.05 cross=last from=5u to=20u
meas tran vfull find v(vdd) at=35u
let v90 = 0.9*vfull
meas tran tvdd90 when v(vdd)=v90 rise=1 from=25u
meas tran tramp when err_ramp=0.05 cross=last from=25u to=45u
let en_start_us = (ten - 5u)*1e6
let ramp_start_us = (tramp - tvdd90)*1e6
let start_us = max(en_start_us, ramp_start_us)
let ibuf_ua = ifinal_ramp*1e6
echo "en_start_us = $&en_start_us"
echo "ramp_start_us = $&ramp_start_us"
echo "start_us = $&start_us"
echo "ibuf_ua = $&ibuf_ua"
.endc

.end
