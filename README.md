# regtap

regtap is a 10-bit set-point DAC for a regulator reference in IHP SG13G2. It
divides a 1.2 V bench reference with a segmented resistor string and drives
VOUT from 0 to 2.4 V through a gain-of-2 buffer, so one LSB is 2.34 mV at
VOUT. At power-up it trims its own midscale offset: the calibration logic holds
code 512, runs two 6-bit SAR searches of the offset-trim current DAC with the
comparator inputs swapped between them, and keeps their average, so the
comparator's own offset cancels.

```
VREF --+-- coarse string, 32 x 1 kohm rppd --+-- VSS
       |   one-hot NMOS tap-switch pairs     |
       +-> FL/FH: fine string, 32 x rhigh, NMOS 5-level tree --> DAC
DAC --> buffer (+) -- VOUT --+-- 50 pF load
        buffer (-) <- FB <---+ feedback, 2 x 40 kohm rsil
trim_dac ==> buffer folded nodes           bias ==> buffer, trim_dac, comparator
comparator(VOUT, VREF, swap) --> CMPOUT --> regtap_ctrl (1.2 V logic)
supply_monitor --> SUPOK --> regtap_ctrl;  CLAMP --> every level shifter
regtap_ctrl --> 47 level shifters --> SEL[31:0], FINE[4:0], TRIM[5:0], SWAP, CMPCLK, CMPEN, PWREN
```

## Results

The figures below come from one run of `.ci/run` on a clean clone, that is
`signoff run signoff/regtap.toml` at the typical, slow_cold, fast_hot and
slow_hot corners. Every figure is from the schematic, because no block is drawn
yet. Worst is the worst value over the corners (and over the 8 mismatch
samples a corner where the row has samples).

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Boundary DNL, worst of 31 | <= 0.5 LSB | 0.088 LSB | slow_hot | dnl |
| Midscale error after calibration, 32 samples | <= 3 LSB | 0.66 LSB | typical | calibration |
| Midscale error before calibration, same samples | printed | -4.67 to 4.06 LSB | | calibration |
| Enable to calibrated, settled output | <= 60 us | 49.5 us | slow_cold | channel |
| Tracking error at codes 32, 528, 1000 | <= 4 LSB | 0.53 LSB | typical | channel |
| Full-scale error at code 1000 (stretch) | <= 0.5 % | 0.053 % | typical | channel |
| Step 480 to 544 and back, to 0.5 LSB | <= 4 us | 1.21 us | slow_cold | settle |
| Phase margin, 10 to 200 pF | >= 50 deg | 59.6 deg | fast_hot, 200 pF | loop |
| Output noise, 10 Hz to 100 kHz, code 528 | <= 150 uV | 76.5 uV | slow_cold | noise |
| Supply plus reference current, code 1023 | <= 300 uA | 159.7 uA | typical only | supply |
| Bias start-up | <= 10 us | 1.12 us | slow_hot | startup |
| VDD-good threshold, rising / falling | 2.7 to 2.9 V | 2.84 to 2.86 / 2.75 to 2.76 V | | monitor |
| Level shifter at mos_sf, 3.6 V, VDDL 1.08 V, -40 C, 4 samples | <= 100 ns | 7.3 ns | | shifter_corner |

The supply current leaves out the logic, which runs as RTL. The noise is from
`.noise` of the analog path at its operating point. A single rhigh unit in
`.noise` gives 27.3 nV/rtHz against 26.0 nV/rtHz for 4kTR of its drawn body,
so the kit's poly resistors do make thermal noise.

The rows still open, with their reasons, are listed in `signoff/pending`, and
CI prints that list. The model, the logic bench and reset test, the OpenROAD
flow and the drawn string are not built yet.

## Blocks

Each analog block is one hand-written SPICE subcircuit in `spice/`, built from
sg13_hv MOS and the kit's rppd, rhigh, rsil and MIM devices. `spice/regtap.spice`
wires them into the channel.

| Cell | Function |
|---|---|
| string_dac | 32 rppd coarse units with dummy ends and one-hot NMOS tap-switch pairs, 32 rhigh fine units across the selected segment, 62-switch NMOS tree |
| buffer | PMOS-input folded cascode with a floating class-AB output, cascode Miller compensation and trim injection at the folded nodes |
| feedback | 40 kohm + 40 kohm rsil divider for a gain of 2 |
| trim_dac | 6-bit binary current steering into the buffer's folded nodes |
| comparator | input swap, PMOS preamp, strong-arm latch, SR latch, output on VDDL |
| level_shifter | VDDL to VDD, cross-coupled PMOS latch, forced low by CLAMP |
| bias | beta multiplier with an rppd resistor, start-up and power-down |
| supply_monitor | SUPOK from VDD good (against VREF), VREF present and VDDL good, CLAMP while VDDL is low |

The calibration logic is `rtl/regtap_ctrl.sv`. In the testbenches it runs in
ngspice through d_cosim (Icarus), and its outputs reach the level shifters
through sg13g2_buf_1 cells at transistor level.

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz bench clock |
| en | in | enable; low resets the logic |
| supply_ok | in | SUPOK from the supply monitor; low resets the logic |
| code[9:0] | in | user code, registered every cycle once calibrated |
| cmp_out | in | comparator decision |
| sel[31:0], fine[4:0] | out | coarse one-hot and fine code |
| trim[5:0] | out | offset-trim code |
| swap, cmp_clk, cmp_en | out | comparator control |
| pwr_en | out | bias, buffer and trim power |
| ready | out | calibrated output in use |
| cal_sat | out | a search ended at 0 or 63 |

## Using the project

You need the machine's tools on the PATH: ngspice 45 with d_cosim, Icarus
Verilog, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with pytest, and
`signoff`, the sign-off command that this project needs. `signoff` judges the
project and builds nothing. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list in
`signoff/pending`.

Run the whole channel at the typical corner and print its figures:

```
make channel
```

Run the project's own tests:

```
make test
```

`make signoff` runs every check of `signoff/regtap.toml`, and `.ci/run` does
what continuous integration does.

## Documents

- `doc/design_review.rst`: the failing cases found in the plan, with their fixes
  and the runs that cover them.
- `doc/failures.rst`: design failures met while building, with cause and fix.
