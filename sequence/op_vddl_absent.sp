regtap sequencing: operating point with VDD up and VDDL absent
.param vdd=3.3 vddl=1.2 cload=50p code=512

* VDD and VREF up, VDDL at zero
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 10
cvdd vdd 0 10p
vvddl vddl_s 0 0
rvddl vddl_s vddl 10
cvddl vddl 0 10p
vref vref 0 1.2
rref vref vref_in 10

* clock low and EN high from the bench, both behind their VDDL buffers
vclk clk_s 0 0
rclk clk_s clk_b 1k
ven en_s 0 {vddl}
ren en_s en_b 1k

.include code.inc
.include channel.inc
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/regtap_cosim.vvp"]

.control
save v(vout) v(xdut.clamp) i(vref)

* Take the operating point as the start of a 10 ns transient, because d_cosim
* loses its ports under a separate op command.
tran 1n 10n
let vout_v = v(vout)[0]
let iref_ua = -i(vref)[0] * 1e6
let clamp_v = v(xdut.clamp)[0]
print vout_v iref_ua clamp_v
rusage time totiter
.endc

.end
