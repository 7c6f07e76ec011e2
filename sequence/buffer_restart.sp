regtap buffer restart after a short power-down
.param vdd=3.3 vddl=1.2 cload=50p
.include ../spice/bias.spice
.include ../spice/trim_dac.spice
.include ../spice/buffer.spice
.include ../spice/feedback.spice

* buffer, bias and trim alone, EN at 1 us, off for 3.5 us from 20 us as after a short EN pulse
vdd vdd 0 {vdd}
ven ensrc 0 pwl(0 0 1u 0 1.005u {vdd} 20u {vdd} 20.005u 0 23.5u 0 23.505u {vdd})
ren ensrc enh 1k

* midscale DAC node through about the string's source resistance
vin insrc 0 0.6
rin insrc dac 20k
cl out 0 {cload}

* trim code 64, comparator sink loaded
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
rcmp vdd icmp 100k

xbias vdd 0 enh ibuf itrim icmp bias
xtrim vdd 0 enh itrim t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 trimp trimn trim_dac
xbuf vdd 0 dac fb out enh ibuf trimp trimn buffer
xfb out fb 0 feedback

.control
save v(out) v(xbuf.pb) v(trimn) v(trimp) v(xbuf.gp)
tran 10n 35u
rusage time

* highest output after each start
meas tran peak_first max v(out) from=1u to=20u
meas tran peak_restart max v(out) from=23.5u to=35u

* floating folded-cascode nodes, settled, at power-up and after the power-down
meas tran pb_start find v(xbuf.pb) at=1u
meas tran pb_on find v(xbuf.pb) at=19.9u
meas tran pb_off find v(xbuf.pb) at=23.5u
meas tran trimp_start find v(trimp) at=1u
meas tran trimp_on find v(trimp) at=19.9u
meas tran trimp_off find v(trimp) at=23.5u
meas tran trimn_start find v(trimn) at=1u
meas tran trimn_on find v(trimn) at=19.9u
meas tran trimn_off find v(trimn) at=23.5u
meas tran gp_first min v(xbuf.gp) from=1u to=4u
meas tran gp_restart min v(xbuf.gp) from=23.5u to=26u
.endc
.end
