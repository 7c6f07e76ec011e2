regtap operating point, powered down and up, and supply rejection
.param vdd=3.3 vddl=1.2 code=512 trim=64

* supplies and bench reference, decoupled with 10 pF at the pin
vvdd vdd 0 dc {vdd} ac 0 sin({vdd} 0 100k)
vvddl vddl 0 dc {vddl} ac 0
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

* KLU takes about 30 % off the CPU time of this deck, with the same figures. It
* warns of a singular matrix at the first iteration of each operating point, where
* every device is still off, and gmin stepping then converges.
* noinit keeps the node listing of the transient's start out of the log.
* gminfactor 3: gmin stepping in steps of 3 instead of 10. Under KLU, which has no
* absolute pivot tolerance, steps of 10 left one deck or another with no operating
* point after small netlist changes.
.options klu noinit gminfactor=3

.control
save v(vout) v(vddl) v(vdd)
let down_ok = 0
let tran_ok = 0
let up_ok = 0

* Keep gmin and source stepping but drop ngspice's last resort, a transient whose
* end it takes as the operating point. No .options entry turns that transient off,
* only a step of 0 in the optran command, and an operating point that does not
* converge then stops the run with an error.
optran 1 1 1 0 10u 0

* find the operating point with PWREN low, the start of the power-up transient
echo "op: powered down, then the power-up transient"
tran 50n 20u
let down_ok = abs(v(vout)[0]) lt 10
if down_ok eq 0
  echo "Error: no operating point with PWREN low"
  quit 1
end
let vout_down_mv = v(vout)[0] * 1000

* power up from that operating point
meas tran vout_tran avg v(vout) from=19u to=20u
let tran_ok = abs(vout_tran) lt 10
if tran_ok eq 0
  echo "Error: no power-up transient"
  quit 1
end

* find the operating point with PWREN high
echo "op: powered up"
let logic_one = v(vddl)[0]
alter vpwrhold dc = $&logic_one
op
let up_ok = abs(v(vout)) lt 10
if up_ok eq 0
  echo "Error: no operating point with PWREN high"
  quit 1
end
let vout_op = v(vout)

let lsb = 2.4 / 1024
let vout_tran = tran1.vout_tran
let vout_down_mv = tran1.vout_down_mv
let op_error_lsb = abs(vout_op - vout_tran) / lsb
print vout_op vout_tran vout_down_mv op_error_lsb
let vdd_dc = v(vdd)

* rejection from VDD and from VDDL at code 528
echo "op: code 528, rejection from VDD and VDDL"
let fine_high = tran1.logic_one
alter vfine4 dc = $&fine_high
alter vvdd acmag = 1
ac dec 10 100 1meg
let vdd_rejection = -db(v(vout))
wrdata rejection.txt vdd_rejection
meas ac rejection_1khz_db find vdd_rejection at=1e3
meas ac rejection_100khz_db find vdd_rejection at=1e5
alter vvdd acmag = 0
alter vvddl acmag = 1
ac dec 10 100 1meg
let vddl_rejection = -db(v(vout))
meas ac vddl_rejection_1khz_db find vddl_rejection at=1e3
meas ac vddl_rejection_100khz_db find vddl_rejection at=1e5
alter vvddl acmag = 0

* VOUT ripple with 100 mV peak to peak of 100 kHz on VDD
echo "op: code 528, 100 mV of 100 kHz on VDD"
let vdd_dc = op1.vdd_dc
alter @vvdd[sin] = [ $&vdd_dc 0.05 100k ]
tran 20n 30u
meas tran vout_pp pp v(vout) from=10u to=30u
let ripple_mv = vout_pp * 1000
let rejection_1khz_db = ac1.rejection_1khz_db
let rejection_100khz_db = ac1.rejection_100khz_db
let vddl_rejection_1khz_db = ac2.vddl_rejection_1khz_db
let vddl_rejection_100khz_db = ac2.vddl_rejection_100khz_db
print rejection_1khz_db rejection_100khz_db vddl_rejection_1khz_db vddl_rejection_100khz_db ripple_mv
rusage all
.endc

.end
