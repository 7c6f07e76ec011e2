* comparator offset by two binary searches

.param vdd=3.3 vddl=1.2
.include ../spice/comparator.spice

* feed the supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 10
vlog vddl_src 0 {vddl}
rlog vddl_src vddl 10

* decouple the supplies, estimated 10 pF of wiring and neighbouring blocks each
* Without them a strobe edge stopped the run with a time step too small on vdd at fs, -40 C.
cdecvdd vdd 0 10p
cdecvddl vddl 0 10p

* sink an ideal 5 uA from ibias
iref 0 sinkref 5u
xnref sinkref sinkref 0 0 sg13_hv_nmos w=2u l=2u
xnsink ibias sinkref 0 0 sg13_hv_nmos w=2u l=2u

* drive the inputs, ina moved by the search below
vina ina_src 0 1.2
rina ina_src ina 1k
vinb inb_src 0 1.2
rinb inb_src inb 1k

* strobe at 1 MHz with 5 ns edges, swap set by the search
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n 495n 1u)
rclk clk_src clkh 1k
vswap swap_src 0 0
rswap swap_src swaph 1k
vswapb swapb_src 0 {vdd}
rswapb swapb_src swaphb 1k
ven en_src 0 {vdd}
ren en_src enh 1k

xdut vdd vddl 0 ina inb swaph swaphb clkh enh ibias out comparator

* load with a logic input, estimated 10 fF
cout out 0 10f

* Integrate with backward Euler. With the second-order formulas a strobe edge
* stopped two typical mismatch samples with a time step too small on vdd, and
* the other six gave the same offsets either way.
.options maxord=1

.control
save v(out) v(vddl) v(vdd)

* pause while each decision is held, late in the strobe
foreach edge 2.45u 3.45u 4.45u 5.45u 6.45u 7.45u 8.45u 9.45u 10.45u 11.45u 12.45u 13.45u 14.45u 15.45u 16.45u 17.45u 18.45u 19.45u 20.45u 21.45u
  stop when time = $edge
end
tran 10n 21.5u

* halve +/-25 mV ten times with swap low, then ten times with swap high
* With swap high the output rises as ina falls below its trip point.
let logic_high = v(vddl)[0] / 2
let logic_one = v(vdd)[0]
let low = -25e-3
let high = 25e-3
let trip = 0
let decision = 0
while decision lt 20
  let flipped = v(out)[length(time) - 1] gt logic_high
  let middle = (low + high) / 2
  if (decision lt 10) eq flipped
    let high = middle
  else
    let low = middle
  end
  if decision eq 9
    let trip = (low + high) / 2
    let low = -25e-3
    let high = 25e-3
    alter vswap dc = $&logic_one
    alter vswapb dc = 0
  end
  let level = 1.2 + (low + high) / 2
  alter vina dc = $&level
  resume
  let decision = decision + 1

  * stop if the transient aborted, because a later resume would start it again from zero
  let now = time[length(time) - 1]
  if now lt 2.4e-6 + 1e-6 * decision - (decision eq 20) * 0.95e-6
    echo "offset: the transient stopped at $&now s"
    quit 1
  end
end
let trip_swap = (low + high) / 2

let trip_mv = trip * 1e3
let trip_swap_mv = trip_swap * 1e3
let offset_mv = (trip_mv - trip_swap_mv) / 2
let offset_abs_mv = abs(offset_mv)
print trip_mv trip_swap_mv offset_mv offset_abs_mv
.endc

.end
