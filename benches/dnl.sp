regtap boundary DNL
.param vdd=3.3 vddl=1.2 code=31 trim=32

* supplies and bench reference
vvdd vdd 0 {vdd}
vref vref 0 1.2
rref vref vref_in 10

.include analog.inc

* The default tolerance is about 1 LSB, so DC linearity needs tighter ones.
.options reltol=1e-6 vntol=1e-9

.control
* sweep every code, each point starting from the last
dc vcode 0 1023 1
let volts = v(vout)

* boundary DNL against the mean step from code 31 to 1023
let lsb = (volts[1023] - volts[31]) / 992
let worst = 0
foreach boundary 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let dnl_b$boundary = (volts[32 * $boundary] - volts[32 * $boundary - 1]) / lsb - 1
  print dnl_b$boundary
  let worst = max(worst, abs(dnl_b$boundary))
end
let boundary_dnl_lsb = worst
let lsb_mv = lsb * 1e3
print boundary_dnl_lsb lsb_mv
.endc

.end
