regtap operating point against the transient at midscale
.param vdd=3.3 vddl=1.2 code=512 trim=64

* supplies and bench reference, decoupled with 10 pF at the pin
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vref vref 0 1.2
rref vref vref_in 10
cref vref_in 0 10p

.include ../spice/regtap.spice
.include codes.inc

* trim code 64 through 1 kohm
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

* comparator off and swap low
rswap 0 swap 1k
rcmpclk 0 cmpclk 1k
rcmpen 0 cmpen 1k

* power on at 1 us, or from the start once vpwrhold is raised
vpwren pwren_s pwren_m pwl(0 0 1u 0 1.005u {vddl})
vpwrhold pwren_m 0 0
rpwren pwren_s pwren 1k

xdut vdd vddl 0 vref_in vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ fine0 fine1 fine2 fine3 fine4 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ swap cmpclk cmpen pwren cmpout supok regtap
ccmpout cmpout 0 20f
csupok supok 0 20f
cload vout 0 50p

.control
save v(vout) v(vddl)

* power up from the operating point with PWREN low
tran 50n 20u
meas tran vout_tran avg v(vout) from=19u to=20u
let vout_down = v(vout)[0]

* operating point with PWREN high, found directly
let logic_one = v(vddl)[0]
alter vpwrhold dc = $&logic_one
op
let vout_op = v(vout)

let lsb = 2.4 / 1024
let vout_tran = tran1.vout_tran
let vout_down = tran1.vout_down
let op_error_lsb = abs(vout_op - vout_tran) / lsb
print vout_op vout_tran vout_down op_error_lsb
rusage time totiter
.endc

.end
