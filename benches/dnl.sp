regtap boundary DNL
.param vdd=3.3 vddl=1.2 trim=64 cmpen=0

* supplies and bench reference
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vref vref 0 1.2
rref vref vref_in 10

* step through both codes of every coarse boundary, then code 1023
* Point 2k - 2 is code 32k - 1 and point 2k - 1 is code 32k, for k from 1 to 31.
vpoint point 0 0
bcode code 0 v=(v(point) < 61.5) ? (32*floor(v(point)/2 + 1) - 1 + v(point) - 2*floor(v(point)/2)) : 1023

.include ../spice/regtap.spice
.include decode.inc
.include static.inc

* The default tolerance is about 1 LSB, so DC linearity needs tighter ones.
.options reltol=1e-6 vntol=1e-9 itl1=500 itl2=500

.control
save v(vout) v(code)
dc vpoint 0 62 1
let volts = v(vout)
let codes = v(code)

* check the code map before using it
if (codes[0] ne 31) or (codes[61] ne 992) or (codes[62] ne 1023)
  echo "dnl: code map is wrong"
  quit 1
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
rusage time totiter
.endc

.end
