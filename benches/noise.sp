regtap output noise at code 528
.param vdd=3.3 vddl=1.2 code=528 trim=64 cmpen=0

* supplies and bench reference, decoupled with 10 pF at the pin
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vref vref 0 1.2 ac 1
rref vref vref_in 10
cref vref_in 0 10p

.include ../spice/regtap.spice
.include codes.inc
.include static.inc

.control
op

* noise at VOUT, integrated from 10 Hz to 100 kHz
noise v(vout) vref dec 20 10 100k

* write the density for the datasheet curves
setplot noise1
wrdata noise_density.txt onoise_spectrum

setplot noise2
let vout_noise_uv = onoise_total * 1e6
print vout_noise_uv
rusage time totiter
.endc

.end
