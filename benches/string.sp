string_dac boundary DNL, the drawn string alone
.param vdd=3.3

* bench reference through 10 ohm
vref vref 0 1.2
rref vref vref_in 10

* code as a voltage, so that a DC sweep steps it
vcode code 0 0

* coarse one-hot and fine code at VDD level through 1 kohm
bsel0 selh0_s 0 v={vdd}*(v(code) > -0.5)*(v(code) < 31.5)
rsel0 selh0_s selh0 1k
bsel1 selh1_s 0 v={vdd}*(v(code) > 31.5)*(v(code) < 63.5)
rsel1 selh1_s selh1 1k
bsel2 selh2_s 0 v={vdd}*(v(code) > 63.5)*(v(code) < 95.5)
rsel2 selh2_s selh2 1k
bsel3 selh3_s 0 v={vdd}*(v(code) > 95.5)*(v(code) < 127.5)
rsel3 selh3_s selh3 1k
bsel4 selh4_s 0 v={vdd}*(v(code) > 127.5)*(v(code) < 159.5)
rsel4 selh4_s selh4 1k
bsel5 selh5_s 0 v={vdd}*(v(code) > 159.5)*(v(code) < 191.5)
rsel5 selh5_s selh5 1k
bsel6 selh6_s 0 v={vdd}*(v(code) > 191.5)*(v(code) < 223.5)
rsel6 selh6_s selh6 1k
bsel7 selh7_s 0 v={vdd}*(v(code) > 223.5)*(v(code) < 255.5)
rsel7 selh7_s selh7 1k
bsel8 selh8_s 0 v={vdd}*(v(code) > 255.5)*(v(code) < 287.5)
rsel8 selh8_s selh8 1k
bsel9 selh9_s 0 v={vdd}*(v(code) > 287.5)*(v(code) < 319.5)
rsel9 selh9_s selh9 1k
bsel10 selh10_s 0 v={vdd}*(v(code) > 319.5)*(v(code) < 351.5)
rsel10 selh10_s selh10 1k
bsel11 selh11_s 0 v={vdd}*(v(code) > 351.5)*(v(code) < 383.5)
rsel11 selh11_s selh11 1k
bsel12 selh12_s 0 v={vdd}*(v(code) > 383.5)*(v(code) < 415.5)
rsel12 selh12_s selh12 1k
bsel13 selh13_s 0 v={vdd}*(v(code) > 415.5)*(v(code) < 447.5)
rsel13 selh13_s selh13 1k
bsel14 selh14_s 0 v={vdd}*(v(code) > 447.5)*(v(code) < 479.5)
rsel14 selh14_s selh14 1k
bsel15 selh15_s 0 v={vdd}*(v(code) > 479.5)*(v(code) < 511.5)
rsel15 selh15_s selh15 1k
bsel16 selh16_s 0 v={vdd}*(v(code) > 511.5)*(v(code) < 543.5)
rsel16 selh16_s selh16 1k
bsel17 selh17_s 0 v={vdd}*(v(code) > 543.5)*(v(code) < 575.5)
rsel17 selh17_s selh17 1k
bsel18 selh18_s 0 v={vdd}*(v(code) > 575.5)*(v(code) < 607.5)
rsel18 selh18_s selh18 1k
bsel19 selh19_s 0 v={vdd}*(v(code) > 607.5)*(v(code) < 639.5)
rsel19 selh19_s selh19 1k
bsel20 selh20_s 0 v={vdd}*(v(code) > 639.5)*(v(code) < 671.5)
rsel20 selh20_s selh20 1k
bsel21 selh21_s 0 v={vdd}*(v(code) > 671.5)*(v(code) < 703.5)
rsel21 selh21_s selh21 1k
bsel22 selh22_s 0 v={vdd}*(v(code) > 703.5)*(v(code) < 735.5)
rsel22 selh22_s selh22 1k
bsel23 selh23_s 0 v={vdd}*(v(code) > 735.5)*(v(code) < 767.5)
rsel23 selh23_s selh23 1k
bsel24 selh24_s 0 v={vdd}*(v(code) > 767.5)*(v(code) < 799.5)
rsel24 selh24_s selh24 1k
bsel25 selh25_s 0 v={vdd}*(v(code) > 799.5)*(v(code) < 831.5)
rsel25 selh25_s selh25 1k
bsel26 selh26_s 0 v={vdd}*(v(code) > 831.5)*(v(code) < 863.5)
rsel26 selh26_s selh26 1k
bsel27 selh27_s 0 v={vdd}*(v(code) > 863.5)*(v(code) < 895.5)
rsel27 selh27_s selh27 1k
bsel28 selh28_s 0 v={vdd}*(v(code) > 895.5)*(v(code) < 927.5)
rsel28 selh28_s selh28 1k
bsel29 selh29_s 0 v={vdd}*(v(code) > 927.5)*(v(code) < 959.5)
rsel29 selh29_s selh29 1k
bsel30 selh30_s 0 v={vdd}*(v(code) > 959.5)*(v(code) < 991.5)
rsel30 selh30_s selh30 1k
bsel31 selh31_s 0 v={vdd}*(v(code) > 991.5)*(v(code) < 1023.5)
rsel31 selh31_s selh31 1k
bfine0 fineh0_s 0 v={vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
rfine0 fineh0_s fineh0 1k
bfineb0 finehb0_s 0 v={vdd}*(1 - floor((v(code)+0.5)/1) + 2*floor((v(code)+0.5)/2))
rfineb0 finehb0_s finehb0 1k
bfine1 fineh1_s 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
rfine1 fineh1_s fineh1 1k
bfineb1 finehb1_s 0 v={vdd}*(1 - floor((v(code)+0.5)/2) + 2*floor((v(code)+0.5)/4))
rfineb1 finehb1_s finehb1 1k
bfine2 fineh2_s 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
rfine2 fineh2_s fineh2 1k
bfineb2 finehb2_s 0 v={vdd}*(1 - floor((v(code)+0.5)/4) + 2*floor((v(code)+0.5)/8))
rfineb2 finehb2_s finehb2 1k
bfine3 fineh3_s 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
rfine3 fineh3_s fineh3 1k
bfineb3 finehb3_s 0 v={vdd}*(1 - floor((v(code)+0.5)/8) + 2*floor((v(code)+0.5)/16))
rfineb3 finehb3_s finehb3 1k
bfine4 fineh4_s 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
rfine4 fineh4_s fineh4 1k
bfineb4 finehb4_s 0 v={vdd}*(1 - floor((v(code)+0.5)/16) + 2*floor((v(code)+0.5)/32))
rfineb4 finehb4_s finehb4 1k

* string under test
xstring vref_in 0
+ selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14 selh15
+ selh16 selh17 selh18 selh19 selh20 selh21 selh22 selh23 selh24 selh25 selh26 selh27 selh28 selh29 selh30 selh31
+ fineh0 fineh1 fineh2 fineh3 fineh4 finehb0 finehb1 finehb2 finehb3 finehb4
+ dac string_dac

* load the DAC node as the buffer does while enabled
* The input gate is xinp, 100/1 in 4 fingers. Its source, drain and well sit at VDD here,
* which inverts it fully and gives the largest capacitance it can show. The off 0.3/2
* power-down pull (xoffinp) is the only DC path, and its leakage is kept.
vsup vdd 0 {vdd}
xinp vdd dac vdd vdd sg13_hv_pmos w=100u l=1u ng=4
xoffinp dac 0 0 0 sg13_hv_nmos w=0.3u l=2u
* estimated route to the buffer, 33 fF as in the channel
cw_dac dac 0 33f

* The default tolerance is about 1 LSB, so DC linearity needs tighter ones.
* KLU makes this sweep about three times faster than Sparse, with the same result.
.options reltol=1e-6 vntol=1e-9 klu

.control
* sweep every code, each point starting from the last
dc vcode 0 1023 1
let volts = v(dac)

* boundary DNL against the mean step from code 31 to 1023
let lsb = (volts[1023] - volts[31]) / 992
let worst = 0
let worst_boundary = 0
foreach boundary 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let dnl = abs((volts[32 * $boundary] - volts[32 * $boundary - 1]) / lsb - 1)
  if dnl > worst
    let worst = dnl
    let worst_boundary = $boundary
  end
end
let boundary_dnl_lsb = worst
let lsb_uv = lsb * 1e6
print boundary_dnl_lsb worst_boundary lsb_uv
.endc

.end
