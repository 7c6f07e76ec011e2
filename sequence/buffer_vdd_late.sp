regtap buffer start after VDD has come up with the buffer powered down
.param vdd=3.3 vddl=1.2 cload=50p
.include ../spice/bias.spice
.include ../spice/trim_dac.spice
.include ../spice/buffer.spice
.include ../spice/feedback.spice

* buffer, bias and trim alone, VDD from 2 us in 2 us with EN low, EN high at 12.5 us as in vdd_after_en
vdd vdd_s 0 pwl(0 0 2u 0 4u {vdd})
rvdd vdd_s vdd 10
ven ensrc 0 pwl(0 0 12.5u 0 12.505u {vdd})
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
save v(out) v(vdd) v(xbuf.pb) v(trimn) v(trimp) v(xbuf.gp)
tran 10n 30u
rusage time

* highest output after EN
meas tran peak_first max v(out) from=12.5u to=30u

* floating folded-cascode nodes just before EN
meas tran pb_off find v(xbuf.pb) at=12.5u
meas tran trimp_off find v(trimp) at=12.5u
meas tran trimn_off find v(trimn) at=12.5u
meas tran gp_first min v(xbuf.gp) from=12.5u to=15u
.endc
.end
