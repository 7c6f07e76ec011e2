regtap calibration at midscale
.param vdd=3.3 vddl=1.2 code=512

* supplies and bench reference
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vref vref 0 1.2
rref vref vref_in 10

.include ../spice/regtap.spice
.include codes.inc

* trim code 64 through 1 kohm, changed by the search below
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0 0
rtrim2 trim2_s trim2 1k
vtrim3 trim3_s 0 0
rtrim3 trim3_s trim3 1k
vtrim4 trim4_s 0 0
rtrim4 trim4_s trim4 1k
vtrim5 trim5_s 0 0
rtrim5 trim5_s trim5 1k
vtrim6 trim6_s 0 {vddl}
rtrim6 trim6_s trim6 1k
vswap swap_s 0 0
rswap swap_s swap 1k

* power and comparator on at 1 us, as the logic does two cycles after reset release
vpwren pwren_s 0 pwl(0 0 1u 0 1.005u {vddl})
rpwren pwren_s pwren 1k
vcmpen cmpen_s 0 pwl(0 0 1u 0 1.005u {vddl})
rcmpen cmpen_s cmpen 1k

* strobe for 1 us every 2 us after the 16-cycle wait
* Each trial is set on a falling edge and strobed one cycle later, as in regtap_ctrl.
vcmpclk cmpclk_s 0 pulse(0 {vddl} 18u 5n 5n 0.995u 2u 12)
rcmpclk cmpclk_s cmpclk 1k

xdut vdd vddl 0 vref_in vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine0 fine1 fine2 fine3 fine4 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ swap cmpclk cmpen pwren cmpout supok regtap
ccmpout cmpout 0 20f
csupok supok 0 20f
cload vout 0 50p

.control
save v(vout) v(cmpout) v(vddl) v(trim0) v(trim6)

* pause at every decision edge and once more for the average
foreach edge 19u 21u 23u 25u 27u 29u 31u 33u 35u 37u 39u 41u 42u
  stop when time = $edge
end
tran 100n 47u

* two searches of the top six trim bits, the second with the comparator inputs swapped
let logic_one = v(vddl)[0]
let logic_high = logic_one / 2
let trial = 32
let mask = 32
let result_a = 0
let result_b = 0
let decision = 0
while decision < 12
  let above = v(cmpout)[length(time) - 1] gt logic_high
  let keep = 1 - above
  if decision ge 6
    let keep = above
  end
  if keep eq 0
    let trial = trial - mask
  end
  let mask = floor(mask / 2)
  if decision eq 5
    let result_a = trial
    let trial = 32
    let mask = 32
    alter vswap dc = $&logic_one
  else
    if decision eq 11
      let result_b = trial
    else
      let trial = trial + mask
    end
  end

  * load the trial on trim[6:1] with trim[0] low
  let code_half = 2 * trial
  let level = logic_one * (floor(code_half / 2) - 2 * floor(code_half / 4))
  alter vtrim1 dc = $&level
  let level = logic_one * (floor(code_half / 4) - 2 * floor(code_half / 8))
  alter vtrim2 dc = $&level
  let level = logic_one * (floor(code_half / 8) - 2 * floor(code_half / 16))
  alter vtrim3 dc = $&level
  let level = logic_one * (floor(code_half / 16) - 2 * floor(code_half / 32))
  alter vtrim4 dc = $&level
  let level = logic_one * (floor(code_half / 32) - 2 * floor(code_half / 64))
  alter vtrim5 dc = $&level
  let level = logic_one * (floor(code_half / 64) - 2 * floor(code_half / 128))
  alter vtrim6 dc = $&level
  resume
  let decision = decision + 1
end

* apply the average in half steps, A + B + 1, and turn the comparator off
let average = result_a + result_b + 1
let level = logic_one * (floor(average / 1) - 2 * floor(average / 2))
alter vtrim0 dc = $&level
let level = logic_one * (floor(average / 2) - 2 * floor(average / 4))
alter vtrim1 dc = $&level
let level = logic_one * (floor(average / 4) - 2 * floor(average / 8))
alter vtrim2 dc = $&level
let level = logic_one * (floor(average / 8) - 2 * floor(average / 16))
alter vtrim3 dc = $&level
let level = logic_one * (floor(average / 16) - 2 * floor(average / 32))
alter vtrim4 dc = $&level
let level = logic_one * (floor(average / 32) - 2 * floor(average / 64))
alter vtrim5 dc = $&level
let level = logic_one * (floor(average / 64) - 2 * floor(average / 128))
alter vtrim6 dc = $&level
alter vswap dc = 0
resume

* midscale over the microsecond before the first strobe, trim at its middle code
meas tran v_before avg v(vout) from=17u to=18u

* midscale four cycles after the average, when the logic raises ready
meas tran v_after avg v(vout) from=46u to=47u

* highest output from power-up to ready
meas tran vout_peak_v max v(vout) from=1u to=46u

let lsb = 2.4 / 1024
let error_before_lsb = (v_before - 1.2) / lsb
let error_signed_lsb = (v_after - 1.2) / lsb
let error_after_lsb = abs(error_signed_lsb)
let trim_code = average
let cal_sat = (result_a eq 0) + (result_a eq 63) + (result_b eq 0) + (result_b eq 63) gt 0
print error_before_lsb error_after_lsb error_signed_lsb vout_peak_v trim_code result_a result_b cal_sat
rusage time totiter traniter tranpoints
.endc

.end
