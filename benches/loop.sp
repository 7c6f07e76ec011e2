* regtap buffer loop gain

.param vdd=3.3 vddl=1.2 cload=50p vdac=1.2
.include ../spice/bias.spice
.include ../spice/trim_dac.spice
.include ../spice/buffer.spice
.include ../spice/feedback.spice

* supplies and enable
vdd vdd 0 {vdd}
ven enhsrc 0 {vdd}
ren enhsrc enh 1k

* DAC node through the string resistance
vin insrc 0 {vdac}
rin insrc dac 300k

* trim code 64
rt0 losrc t0 1k
rt1 losrc t1 1k
rt2 losrc t2 1k
rt3 losrc t3 1k
rt4 losrc t4 1k
rt5 losrc t5 1k
rt6 hisrc t6 1k
rtb0 hisrc tb0 1k
rtb1 hisrc tb1 1k
rtb2 hisrc tb2 1k
rtb3 hisrc tb3 1k
rtb4 hisrc tb4 1k
rtb5 hisrc tb5 1k
rtb6 losrc tb6 1k
vhi hisrc 0 {vdd}
vlo losrc 0 0

* channel
xbias vdd 0 enh ibuf itrim icmp bias
xtrim vdd 0 enh itrim t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 trimp trimn trim_dac
xbuf vdd 0 dac fb out enh ibuf trimp trimn buffer
xfb fbin fb 0 feedback
* comparator bias leg stands in as a diode-connected PMOS
xcmpload icmp icmp vdd vdd sg13_hv_pmos w=20u l=2u ng=2

* load
cl out 0 {cload}

* Tian probe, OUT to the feedback network
vprobe fbin out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
* voltage injection
ac dec 20 0.1 100meg
let tv = -v(out)/v(fbin)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 100meg
let ifwd = -i(vprobe)
let ti = -(ifwd - 1)/ifwd
* combine the two runs
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)

* write the loop gain for the datasheet curves
wrdata loop_gain.txt tdb tph

meas ac dc_gain_db find tdb at=0.1
meas ac unity_hz when tdb=0
meas ac phase_at_unity find tph when tdb=0
let phase_margin_deg = 180 + phase_at_unity
let unity_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_mhz = $&unity_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
