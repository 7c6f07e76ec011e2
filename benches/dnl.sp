regtap boundary DNL
.param vdd=3.3 vddl=1.2 trim=64 cmpen=0 hold=5u

* supplies and bench reference, decoupled with 10 pF at the pin
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vref vref 0 1.2
rref vref vref_in 10
cref vref_in 0 10p

* step through both codes of every coarse boundary, then code 1023, each held for {hold}
* Point 2k - 1 is code 32k and point 2k is code 32k + 31, so the fine inputs all go low on odd points.
vfine fine_s 0 pulse({vddl} 0 {hold} 5n 5n {hold - 5n} {2*hold} 31)
rfine0 fine_s fine0 1k
rfine1 fine_s fine1 1k
rfine2 fine_s fine2 1k
rfine3 fine_s fine3 1k
rfine4 fine_s fine4 1k
vsel0 sel0_s 0 pwl(0 {vddl} {hold} {vddl} {hold + 5n} 0)
rsel0 sel0_s sel0 1k
vsel1 sel1_s 0 pwl(0 0 {1*hold} 0 {1*hold + 5n} {vddl} {3*hold} {vddl} {3*hold + 5n} 0)
rsel1 sel1_s sel1 1k
vsel2 sel2_s 0 pwl(0 0 {3*hold} 0 {3*hold + 5n} {vddl} {5*hold} {vddl} {5*hold + 5n} 0)
rsel2 sel2_s sel2 1k
vsel3 sel3_s 0 pwl(0 0 {5*hold} 0 {5*hold + 5n} {vddl} {7*hold} {vddl} {7*hold + 5n} 0)
rsel3 sel3_s sel3 1k
vsel4 sel4_s 0 pwl(0 0 {7*hold} 0 {7*hold + 5n} {vddl} {9*hold} {vddl} {9*hold + 5n} 0)
rsel4 sel4_s sel4 1k
vsel5 sel5_s 0 pwl(0 0 {9*hold} 0 {9*hold + 5n} {vddl} {11*hold} {vddl} {11*hold + 5n} 0)
rsel5 sel5_s sel5 1k
vsel6 sel6_s 0 pwl(0 0 {11*hold} 0 {11*hold + 5n} {vddl} {13*hold} {vddl} {13*hold + 5n} 0)
rsel6 sel6_s sel6 1k
vsel7 sel7_s 0 pwl(0 0 {13*hold} 0 {13*hold + 5n} {vddl} {15*hold} {vddl} {15*hold + 5n} 0)
rsel7 sel7_s sel7 1k
vsel8 sel8_s 0 pwl(0 0 {15*hold} 0 {15*hold + 5n} {vddl} {17*hold} {vddl} {17*hold + 5n} 0)
rsel8 sel8_s sel8 1k
vsel9 sel9_s 0 pwl(0 0 {17*hold} 0 {17*hold + 5n} {vddl} {19*hold} {vddl} {19*hold + 5n} 0)
rsel9 sel9_s sel9 1k
vsel10 sel10_s 0 pwl(0 0 {19*hold} 0 {19*hold + 5n} {vddl} {21*hold} {vddl} {21*hold + 5n} 0)
rsel10 sel10_s sel10 1k
vsel11 sel11_s 0 pwl(0 0 {21*hold} 0 {21*hold + 5n} {vddl} {23*hold} {vddl} {23*hold + 5n} 0)
rsel11 sel11_s sel11 1k
vsel12 sel12_s 0 pwl(0 0 {23*hold} 0 {23*hold + 5n} {vddl} {25*hold} {vddl} {25*hold + 5n} 0)
rsel12 sel12_s sel12 1k
vsel13 sel13_s 0 pwl(0 0 {25*hold} 0 {25*hold + 5n} {vddl} {27*hold} {vddl} {27*hold + 5n} 0)
rsel13 sel13_s sel13 1k
vsel14 sel14_s 0 pwl(0 0 {27*hold} 0 {27*hold + 5n} {vddl} {29*hold} {vddl} {29*hold + 5n} 0)
rsel14 sel14_s sel14 1k
vsel15 sel15_s 0 pwl(0 0 {29*hold} 0 {29*hold + 5n} {vddl} {31*hold} {vddl} {31*hold + 5n} 0)
rsel15 sel15_s sel15 1k
vsel16 sel16_s 0 pwl(0 0 {31*hold} 0 {31*hold + 5n} {vddl} {33*hold} {vddl} {33*hold + 5n} 0)
rsel16 sel16_s sel16 1k
vsel17 sel17_s 0 pwl(0 0 {33*hold} 0 {33*hold + 5n} {vddl} {35*hold} {vddl} {35*hold + 5n} 0)
rsel17 sel17_s sel17 1k
vsel18 sel18_s 0 pwl(0 0 {35*hold} 0 {35*hold + 5n} {vddl} {37*hold} {vddl} {37*hold + 5n} 0)
rsel18 sel18_s sel18 1k
vsel19 sel19_s 0 pwl(0 0 {37*hold} 0 {37*hold + 5n} {vddl} {39*hold} {vddl} {39*hold + 5n} 0)
rsel19 sel19_s sel19 1k
vsel20 sel20_s 0 pwl(0 0 {39*hold} 0 {39*hold + 5n} {vddl} {41*hold} {vddl} {41*hold + 5n} 0)
rsel20 sel20_s sel20 1k
vsel21 sel21_s 0 pwl(0 0 {41*hold} 0 {41*hold + 5n} {vddl} {43*hold} {vddl} {43*hold + 5n} 0)
rsel21 sel21_s sel21 1k
vsel22 sel22_s 0 pwl(0 0 {43*hold} 0 {43*hold + 5n} {vddl} {45*hold} {vddl} {45*hold + 5n} 0)
rsel22 sel22_s sel22 1k
vsel23 sel23_s 0 pwl(0 0 {45*hold} 0 {45*hold + 5n} {vddl} {47*hold} {vddl} {47*hold + 5n} 0)
rsel23 sel23_s sel23 1k
vsel24 sel24_s 0 pwl(0 0 {47*hold} 0 {47*hold + 5n} {vddl} {49*hold} {vddl} {49*hold + 5n} 0)
rsel24 sel24_s sel24 1k
vsel25 sel25_s 0 pwl(0 0 {49*hold} 0 {49*hold + 5n} {vddl} {51*hold} {vddl} {51*hold + 5n} 0)
rsel25 sel25_s sel25 1k
vsel26 sel26_s 0 pwl(0 0 {51*hold} 0 {51*hold + 5n} {vddl} {53*hold} {vddl} {53*hold + 5n} 0)
rsel26 sel26_s sel26 1k
vsel27 sel27_s 0 pwl(0 0 {53*hold} 0 {53*hold + 5n} {vddl} {55*hold} {vddl} {55*hold + 5n} 0)
rsel27 sel27_s sel27 1k
vsel28 sel28_s 0 pwl(0 0 {55*hold} 0 {55*hold + 5n} {vddl} {57*hold} {vddl} {57*hold + 5n} 0)
rsel28 sel28_s sel28 1k
vsel29 sel29_s 0 pwl(0 0 {57*hold} 0 {57*hold + 5n} {vddl} {59*hold} {vddl} {59*hold + 5n} 0)
rsel29 sel29_s sel29 1k
vsel30 sel30_s 0 pwl(0 0 {59*hold} 0 {59*hold + 5n} {vddl} {61*hold} {vddl} {61*hold + 5n} 0)
rsel30 sel30_s sel30 1k
vsel31 sel31_s 0 pwl(0 0 {61*hold} 0 {61*hold + 5n} {vddl})
rsel31 sel31_s sel31 1k

.include ../spice/regtap.spice
.include static.inc

* Each point settles for over 15 loop time constants. A 31-code step still creeps
* by about 0.002 LSB at the end of its 5 us, which is left in the figure.
* KLU gives the same figures as Sparse in less time.
* gminfactor 3: gmin stepping in steps of 3 instead of 10. Under KLU, which has no
* absolute pivot tolerance, steps of 10 left one deck or another with no operating
* point after small netlist changes.
.options klu gminfactor=3

.control
set numdgt=10
save v(vout)
tran 0.5u 315u 0 2u

* output at the end of each point
* Measure VOUT less its nominal value and add that back, because meas keeps only 7 digits.
let hold = 5e-6
let lsb_ideal = 2.4 / 1024
let volts = vector(63)
let point = 0
while point lt 63
  let at = (point + 1) * hold - 0.05e-6
  let code = 32 * floor((point + 1) / 2) + 31 * (1 - point + 2 * floor(point / 2))
  let nominal = code * lsb_ideal
  let deviation = v(vout) - nominal
  meas tran value find deviation at=$&at
  let volts[point] = value + nominal
  let point = point + 1
end

* boundary DNL against the mean step from code 31 to 1023
let lsb = (volts[62] - volts[0]) / 992
let worst = 0
foreach boundary 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let dnl_b$boundary = (volts[2 * $boundary - 1] - volts[2 * $boundary - 2]) / lsb - 1
  print dnl_b$boundary
  let worst = max(worst, abs(dnl_b$boundary))
end
let boundary_dnl_lsb = worst
let lsb_mv = lsb * 1e3
print boundary_dnl_lsb lsb_mv
rusage time totiter traniter tranpoints
.endc

.end
