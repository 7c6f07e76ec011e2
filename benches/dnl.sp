regtap boundary DNL

.param vdd=3.3 vddl=1.2
.csparam logic_high={vddl}
.options reltol=1e-6 vntol=1e-9
.include ../spice/regtap.spice

* feed supplies and reference
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref_source 0 1.2
rvref vref_source vref 10

* drive code inputs from the control loop
vsel0 sel0_source 0 0
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 0
rsel1 sel1_source sel1 1k
vsel2 sel2_source 0 0
rsel2 sel2_source sel2 1k
vsel3 sel3_source 0 0
rsel3 sel3_source sel3 1k
vsel4 sel4_source 0 0
rsel4 sel4_source sel4 1k
vsel5 sel5_source 0 0
rsel5 sel5_source sel5 1k
vsel6 sel6_source 0 0
rsel6 sel6_source sel6 1k
vsel7 sel7_source 0 0
rsel7 sel7_source sel7 1k
vsel8 sel8_source 0 0
rsel8 sel8_source sel8 1k
vsel9 sel9_source 0 0
rsel9 sel9_source sel9 1k
vsel10 sel10_source 0 0
rsel10 sel10_source sel10 1k
vsel11 sel11_source 0 0
rsel11 sel11_source sel11 1k
vsel12 sel12_source 0 0
rsel12 sel12_source sel12 1k
vsel13 sel13_source 0 0
rsel13 sel13_source sel13 1k
vsel14 sel14_source 0 0
rsel14 sel14_source sel14 1k
vsel15 sel15_source 0 0
rsel15 sel15_source sel15 1k
vsel16 sel16_source 0 0
rsel16 sel16_source sel16 1k
vsel17 sel17_source 0 0
rsel17 sel17_source sel17 1k
vsel18 sel18_source 0 0
rsel18 sel18_source sel18 1k
vsel19 sel19_source 0 0
rsel19 sel19_source sel19 1k
vsel20 sel20_source 0 0
rsel20 sel20_source sel20 1k
vsel21 sel21_source 0 0
rsel21 sel21_source sel21 1k
vsel22 sel22_source 0 0
rsel22 sel22_source sel22 1k
vsel23 sel23_source 0 0
rsel23 sel23_source sel23 1k
vsel24 sel24_source 0 0
rsel24 sel24_source sel24 1k
vsel25 sel25_source 0 0
rsel25 sel25_source sel25 1k
vsel26 sel26_source 0 0
rsel26 sel26_source sel26 1k
vsel27 sel27_source 0 0
rsel27 sel27_source sel27 1k
vsel28 sel28_source 0 0
rsel28 sel28_source sel28 1k
vsel29 sel29_source 0 0
rsel29 sel29_source sel29 1k
vsel30 sel30_source 0 0
rsel30 sel30_source sel30 1k
vsel31 sel31_source 0 0
rsel31 sel31_source sel31 1k
vfine0 fine0_source 0 0
rfine0 fine0_source fine0 1k
vfine1 fine1_source 0 0
rfine1 fine1_source fine1 1k
vfine2 fine2_source 0 0
rfine2 fine2_source fine2 1k
vfine3 fine3_source 0 0
rfine3 fine3_source fine3 1k
vfine4 fine4_source 0 0
rfine4 fine4_source fine4 1k

* hold trim at 32, comparator idle, channel enabled
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 1k
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 1k
vtrim4 trim4_source 0 0
rtrim4 trim4_source trim4 1k
vtrim5 trim5_source 0 {vddl}
rtrim5 trim5_source trim5 1k
vswap swap_source 0 0
rswap swap_source swap 1k
vcmpclk cmpclk_source 0 0
rcmpclk cmpclk_source cmpclk 1k
vcmpen cmpen_source 0 0
rcmpen cmpen_source cmpen 1k
vpwren pwren_source 0 {vddl}
rpwren pwren_source pwren 1k

xtop vdd vddl 0 vref vout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 fine0 fine1 fine2 fine3 fine4 trim0 trim1 trim2 trim3 trim4 trim5 swap cmpclk cmpen pwren cmpout supok regtap
cload vout 0 50p

.control
set noaskquit

* Make every loop vector before the first op. Vectors made later belong to
* that op's plot and vanish from the next one.
let volts = vector(63)
let idx = 0
let faults = 0
let level = 0
let coarse = 0
let fine = 0
let k = 0
let half = 0
let ones = 0
let mixed = 0
let high = 0
let decoded = 0
let millivolts = 0

* Step the code with alter on the sources. A reset per code would reload
* every model library and add about 0.4 s to each op.
foreach code 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255 256 287 288 319 320 351 352 383 384 415 416 447 448 479 480 511 512
+ 543 544 575 576 607 608 639 640 671 672 703 704 735 736 767 768 799 800 831 832 863 864 895 896 927 928 959 960 991 992 1023
  let coarse = floor($code / 32)
  let k = 0
  while k < 32
    let level = logic_high * (coarse eq k)
    alter vsel$&k dc = $&level
    let k = k + 1
  end
  let k = 0
  while k < 5
    let level = logic_high * (floor($code / 2^k) - 2 * floor($code / 2^(k+1)))
    alter vfine$&k dc = $&level
    let k = k + 1
  end
  op
  let volts[idx] = v(vout)
  let idx = idx + 1

  * read the selects back from the level shifters
  let half = v(vdd) / 2
  let ones = 0
  let mixed = 0
  let coarse = 0
  let k = 0
  while k < 32
    let high = v(xtop.selh$&k) gt half
    let ones = ones + high
    let coarse = coarse + k * high
    let k = k + 1
  end
  let fine = 0
  let k = 0
  while k < 5
    let high = v(xtop.fineh$&k) gt half
    let fine = fine + high * 2^k
    let mixed = mixed + (high eq (v(xtop.finehb$&k) gt half))
    let k = k + 1
  end
  let decoded = 32 * coarse + fine
  if ones ne 1 or mixed ne 0 or decoded ne $code
    echo "code $code read back as $&decoded, $&ones coarse lines high, $&mixed fine pairs equal"
    let faults = faults + 1
  end
  let millivolts = 1000 * v(vout)
  echo "code $code vout $&millivolts mV"

  * drop the op plot, since lookups slow down as plots pile up
  destroy all
end

* measure boundary DNL against the endpoint LSB
let lsb = (volts[idx-1] - volts[0]) / 992
let worst = 0
let k = 1
while k < 32
  let step = (volts[2*k-1] - volts[2*k-2]) / lsb - 1
  echo "dnl_b$&k = $&step"
  if abs(step) gt worst
    let worst = abs(step)
  end
  let k = k + 1
end

* withhold the result if a level shifter sat wrong
if faults eq 0
  let lsb_mv = 1000 * lsb
  echo "lsb_mv = $&lsb_mv"
  echo "boundary_dnl_lsb = $&worst"
else
  echo "$&faults operating points decoded a wrong code, no result"
end
.endc

.end
