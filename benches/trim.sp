regtap offset trim at its carries
.param vdd=3.3 vddl=1.2 code=512

* supplies and bench reference, decoupled with 10 pF at the pin
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vref vref 0 1.2
rref vref vref_in 10
cref vref_in 0 10p

.include ../spice/regtap.spice
.include codes.inc

* step the trim code through every carry, 3 us a code, at VDDL through 1 kohm
* codes 0 1 2 3 4 6 7 8 14 15 16 30 31 32 62 63 64 124 126 127
vtrim0 trim0_s 0 pwl(0 0 3u 0 3.005u {vddl} 6u {vddl} 6.005u 0 9u 0 9.005u {vddl} 12u {vddl} 12.005u 0 18u 0 18.005u {vddl} 21u {vddl} 21.005u 0 27u 0 27.005u {vddl} 30u {vddl} 30.005u 0 36u 0 36.005u {vddl} 39u {vddl} 39.005u 0 45u 0 45.005u {vddl} 48u {vddl} 48.005u 0 57u 0 57.005u {vddl})
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0 pwl(0 0 6u 0 6.005u {vddl} 12u {vddl} 12.005u 0 15u 0 15.005u {vddl} 21u {vddl} 21.005u 0 24u 0 24.005u {vddl} 30u {vddl} 30.005u 0 33u 0 33.005u {vddl} 39u {vddl} 39.005u 0 42u 0 42.005u {vddl} 48u {vddl} 48.005u 0 54u 0 54.005u {vddl})
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0 pwl(0 0 12u 0 12.005u {vddl} 21u {vddl} 21.005u 0 24u 0 24.005u {vddl} 30u {vddl} 30.005u 0 33u 0 33.005u {vddl} 39u {vddl} 39.005u 0 42u 0 42.005u {vddl} 48u {vddl} 48.005u 0 51u 0 51.005u {vddl})
rtrim2 trim2_s trim2 1k
vtrim3 trim3_s 0 pwl(0 0 21u 0 21.005u {vddl} 30u {vddl} 30.005u 0 33u 0 33.005u {vddl} 39u {vddl} 39.005u 0 42u 0 42.005u {vddl} 48u {vddl} 48.005u 0 51u 0 51.005u {vddl})
rtrim3 trim3_s trim3 1k
vtrim4 trim4_s 0 pwl(0 0 30u 0 30.005u {vddl} 39u {vddl} 39.005u 0 42u 0 42.005u {vddl} 48u {vddl} 48.005u 0 51u 0 51.005u {vddl})
rtrim4 trim4_s trim4 1k
vtrim5 trim5_s 0 pwl(0 0 39u 0 39.005u {vddl} 48u {vddl} 48.005u 0 51u 0 51.005u {vddl})
rtrim5 trim5_s trim5 1k
vtrim6 trim6_s 0 pwl(0 0 48u 0 48.005u {vddl})
rtrim6 trim6_s trim6 1k

* comparator off, swap low, power on
rswap 0 swap 1k
rcmpclk 0 cmpclk 1k
rcmpen 0 cmpen 1k
vpwren pwren_s 0 {vddl}
rpwren pwren_s pwren 1k

xdut vdd vddl 0 vref_in vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine0 fine1 fine2 fine3 fine4 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ swap cmpclk cmpen pwren cmpout supok regtap
ccmpout cmpout 0 20f
csupok supok 0 20f
cload vout 0 50p

* A 35 mV carry settles to 10 uV within 3 us.

* KLU: at all four corners the ranges, steps and smallest half step lie within 0.01 mV
* of the release run's figures on Sparse. Its operating point at typical once fell back
* to a transient that failed; it converges by gmin stepping now.
* gminfactor 3: gmin stepping in steps of 3 instead of 10. Under KLU, which has no
* absolute pivot tolerance, steps of 10 left one deck or another with no operating
* point after small netlist changes.
.options klu gminfactor=3

.control
save v(vout)
tran 0.5u 60u 0 1u

* output at the end of each code
let count = 20
let volts = vector(count)
let index = 0
while index lt count
  let at = (index + 1) * 3e-6 - 0.05e-6
  meas tran value find v(vout) at=$&at
  let volts[index] = value
  let index = index + 1
end

* half steps at every carry of the seven bits
let half_steps = vector(8)
let half_steps[0] = volts[1] - volts[0]
let half_steps[1] = volts[2] - volts[1]
let half_steps[2] = volts[4] - volts[3]
let half_steps[3] = volts[7] - volts[6]
let half_steps[4] = volts[10] - volts[9]
let half_steps[5] = volts[13] - volts[12]
let half_steps[6] = volts[16] - volts[15]
let half_steps[7] = volts[19] - volts[18]

* search steps at every carry of trim[6:1]
let search_steps = vector(6)
let search_steps[0] = volts[4] - volts[2]
let search_steps[1] = volts[7] - volts[5]
let search_steps[2] = volts[10] - volts[8]
let search_steps[3] = volts[13] - volts[11]
let search_steps[4] = volts[16] - volts[14]
let search_steps[5] = volts[18] - volts[17]

let trim_half_min_mv = vecmin(half_steps) * 1e3
let trim_step_min_mv = vecmin(search_steps) * 1e3
let trim_step_max_mv = vecmax(search_steps) * 1e3
let trim_range_up_mv = (volts[18] - volts[16]) * 1e3
let trim_range_down_mv = (volts[16] - volts[0]) * 1e3
let trim_mean_step_mv = (trim_range_up_mv + trim_range_down_mv) / 63
print trim_half_min_mv trim_step_min_mv trim_step_max_mv trim_range_up_mv trim_range_down_mv trim_mean_step_mv
rusage time totiter traniter tranpoints
.endc

.end
