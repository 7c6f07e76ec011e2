# regtap

regtap is a 10-bit set-point DAC for a regulator reference in IHP SG13G2. It
divides a 1.2 V bench reference with a segmented resistor string and drives
VOUT from 0 to 2.4 V through a gain-of-2 buffer, so one LSB is 2.34 mV at
VOUT. At power-up it trims its own midscale offset: the calibration logic holds
code 512, runs two 6-bit SAR searches of the offset-trim current DAC with the
comparator inputs swapped between them, and loads their sum plus one in half
steps, so the comparator's own offset cancels.

```
VREF --+-- coarse string, 32 x 1 kohm rppd --+-- VSS
       |   one-hot NMOS tap-switch pairs     |
       +-> FL/FH: fine string, 32 x rhigh, NMOS 5-level tree --> DAC
DAC --> buffer (+) -- VOUT --+-- 50 pF load
        buffer (-) <- FB <---+ feedback, 2 x 40 kohm rsil
trim_dac (7 bits, bit 0 a half step) ==> buffer folded nodes
bias ==> buffer, trim_dac, comparator
comparator(VOUT, VREF, swap) --> CMPOUT --> regtap_ctrl (1.2 V logic)
supply_monitor --> SUPOK --> regtap_ctrl;  CLAMP, CLAMPB --> every level shifter
regtap_ctrl --> 48 level shifters --> SEL[31:0], FINE[4:0], TRIM[6:0], SWAP, CMPCLK, CMPEN, PWREN
```

## Results

The figures below come from the release run of 2026-12-21, that is
`signoff run --release` on `signoff/regtap.toml` and `signoff/string_dac.toml`
at commit d0303b0, at the typical, slow_cold, fast_hot and slow_hot corners.
Every block is simulated from its schematic except string_dac, which every
channel bench simulates from its extracted layout (C only). The drawn
string's own row comes from the extracted layout alone, the model's rows from
the model with its own transistor run, and the logic rows from the RTL in
Icarus and the routed logic. Worst is the worst value over the corners, and
over the mismatch samples where the row has them. `doc/datasheet.rst` gives
the least, typical and greatest value of every row.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Boundary DNL at VOUT, worst of 31 | <= 0.5 LSB | 0.089 LSB | slow_hot | dnl |
| Boundary DNL of the drawn string alone, 4 samples | <= 0.5 LSB | 0.132 LSB | slow_hot | string (string_dac) |
| Model against transistors, worst boundary DNL | <= 0.1 LSB | 0.015 LSB | slow_cold | model |
| INL, codes 32 to 1023, 99.7th percentile of 1000 draws (stretch) | <= 1 LSB | 0.852 LSB | fast_hot | model |
| Midscale error after calibration, 32 samples | <= 3 LSB | 0.370 LSB | fast_hot | calibration |
| Midscale error before calibration, same samples | printed | -3.00 to 1.38 LSB | | calibration |
| Highest VOUT from PWREN to ready, 32 samples | <= 1.25 V | 1.234 V | fast_hot | calibration |
| Enable to calibrated, settled output | <= 60 us | 46.5 us | every corner | channel |
| Tracking error at codes 32, 528, 1000 | <= 4 LSB | 0.42 LSB | typical | channel |
| Full-scale error at code 1000 (stretch) | <= 0.5 % | 0.042 % | typical | channel |
| Highest VOUT from EN to the end of calibration | <= 1.25 V | 1.228 V | fast_hot | channel |
| Step 480 to 544 and back, to 0.5 LSB | <= 4 us | 1.21 us | slow_cold | settle |
| Phase margin, 10 to 200 pF | >= 50 deg | 59.5 deg | fast_hot, 200 pF | loop |
| Phase margin at VOUT 0.075, 1.2 and 2.4 V | >= 50 deg | 57.1 deg | fast_hot, 200 pF, 0.075 V | loop |
| Output noise, 10 Hz to 100 kHz, code 528 | <= 150 uV | 76.4 uV | slow_cold | noise |
| Supply plus reference current, code 1023 | <= 300 uA | 165.9 uA | typical only | supply |
| Bias start-up | <= 10 us | 1.17 us | slow_hot | startup |
| Bias start-up at VDD 3.6 V, VDDL 1.32 V | <= 10 us | 0.93 us | slow_cold | startup |
| Operating point against a power-up transient | <= 0.5 LSB | 0.0021 LSB | slow_cold | op |
| Trim range up and down from code 64 | >= 30 mV | +33.1 / -34.1 mV | slow_cold | trim |
| Trim search step | <= 1.5 mV | 1.18 mV | fast_hot | trim |
| Smallest trim half step at the carries | >= 0 mV | 0.52 mV | slow_cold | trim |
| Comparator offset, 32 samples | <= 6 mV | 4.03 mV | fast_hot | offset |
| Comparator decision time | <= 100 ns | 5.3 ns | slow_hot | comparator |
| Comparator input noise (estimate from .noise) | <= 200 uV | 95.5 uV | fast_hot | comparator |
| VDD-good threshold, rising / falling | 2.7 to 2.9 V | 2.843 to 2.856 / 2.754 to 2.764 V | | monitor |
| VDDL threshold of CLAMP | 0.6 to 0.95 V | 0.753 to 0.862 V | | monitor |
| Level shifter at mos_sf, 3.6 V, VDDL 1.08 V, -40 C, 4 samples | <= 100 ns | 7.3 ns | | shifter_corner |
| Failed checks of the logic testbench | 0 | 0 | | logic |
| Unknown output bits after reset | 0 | 0 | | logic |
| Setup / hold slack at slow and fast, 5 % derate, 1 MHz | >= 0 ns | 19.5 / 0.112 ns | | flow |
| Violations after detailed routing | 0 | 0 | | flow |

The drawn string is clean in DRC and matches its schematic in LVS (194
devices, 45 ports), and it measures 178.75 x 73.10 um with 1.32 pF of
wiring. The routed logic has 518 standard cells in 8072 um2 and draws
8.67 uW at 1 MHz at the fast corner, which the supply row leaves out because
the logic runs as RTL in the benches. The noise figures come from `.noise` at
the operating point, and the comparator's is an estimate, because ngspice has
no periodic noise analysis. The setup slack is that of the 20 ns bound on the
asynchronous en and supply_ok inputs; the worst clocked path has 497.6 ns.
The rows that are open are listed in `signoff/pending` and in the datasheet.

## Blocks

Each analog block is one hand-written SPICE subcircuit in `spice/`, built from
sg13_hv MOS and the kit's rppd, rhigh, rsil and MIM devices. `spice/regtap.spice`
wires them into the channel. string_dac is also drawn, by `layout/string_dac.py`
with the kit's PCells, and every channel bench simulates its extracted netlist.

| Cell | Function |
|---|---|
| string_dac | 32 rppd coarse units with dummy ends and one-hot NMOS tap-switch pairs, 32 rhigh fine units across the selected segment, 62-switch NMOS tree; drawn, 178.75 x 73.10 um |
| buffer | PMOS-input folded cascode with a floating class-AB output, cascode Miller compensation and trim injection at the folded nodes; its tail is biased from the NMOS side and its output is held off, with VOUT pulled to VSS, until the bias has settled |
| feedback | 40 kohm + 40 kohm rsil divider for a gain of 2 |
| trim_dac | 7-bit binary current steering into the buffer's folded nodes, each bit one device; bit 0 is a half step |
| comparator | input swap, PMOS preamp, strong-arm latch, SR latch cleared while disabled, output on VDDL |
| level_shifter | VDDL to VDD, cross-coupled PMOS latch, both outputs, forced low by CLAMP |
| level_shifter_single | the same with the true output only, for SEL, CMPCLK and CMPEN |
| bias | beta multiplier with an rppd resistor, switched start-up, power-down |
| supply_monitor | SUPOK from VDD good (against VREF), VREF present and VDDL good; CLAMP and its complement while VDDL is low |

The calibration logic is `rtl/regtap_ctrl.sv`. In the testbenches it runs in
ngspice through d_cosim (Icarus). In the channel bench its outputs reach the
level shifters through sg13g2_buf_1 cells at transistor level, and in the
calibration bench through 1 kohm.

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz bench clock |
| en | in | enable; low resets the logic |
| supply_ok | in | SUPOK from the supply monitor; low resets the logic |
| code[9:0] | in | user code, registered every cycle once calibrated |
| cmp_out | in | comparator decision |
| sel[31:0], fine[4:0] | out | coarse one-hot and fine code, each straight from a flop |
| trim[6:0] | out | offset-trim code in half steps; the searches drive trim[6:1] |
| swap, cmp_clk, cmp_en | out | comparator control |
| pwr_en | out | bias, buffer and trim power |
| ready | out | calibrated output in use |
| cal_sat | out | a search ended at 0 or 63 |

## Using the project

You need the machine's tools on the PATH: ngspice 45 with d_cosim, Icarus
Verilog, OpenROAD and Yosys with the OpenROAD-flow-scripts in `$FLOW_HOME`
(default `/opt/orfs/flow`), KLayout with its Python module in `$PYTHON_EXE`,
the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with pytest, and `signoff`, the
sign-off command that this project needs. `signoff` judges the project and builds nothing. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make rtl` | compiles the logic for d_cosim |
| `make layout` | draws string_dac into `build/layout/string_dac.gds` |
| `make channel` | runs the whole channel at one corner (`CORNER=typical`) and prints its figures |
| `make test` | runs the project's own tests |
| `make signoff` | runs every check of `signoff/regtap.toml` |
| `make flow` | places and routes the calibration logic with the stock OpenROAD flow into `build/flow` |
| `make plots RUN=build/signoff/regtap` | draws the datasheet curves into `doc/plots` from a sign-off run (needs matplotlib) |
| `make table RUN=build/signoff/regtap TITLE="..."` | writes the datasheet's electrical table, `doc/electrical.rst`, from a sign-off run |
| `make sequence` | runs the power-sequencing cases, outside CI |
| `make crossed` | runs each block's bench at the crossed corners, outside CI |

`.ci/run` does what continuous integration does: it builds, tests, runs
`signoff run` on every configuration in `signoff/`, prints the CPU minutes of
each run, and prints the pending list.

## Documents

- `doc/datasheet.rst`: the user guide, with pins, operation, the electrical
  characteristics and the main curves.
- `doc/model.rst`: the error and noise model and its figures.
- `doc/flow.rst`: the OpenROAD flow of the calibration logic.
- `doc/design_review.rst`: the failing cases found in the reviews, with their
  fixes and the runs that cover them.
- `doc/failures.rst`: design failures met while building, with cause and fix.
- `doc/crossed_corners.rst`: each block at the corner mixes that the locked
  corners leave out.
- `doc/sequencing.rst`: the power-sequencing cases and their results.
- `doc/signoff_cost.rst`: the CPU time of the sign-off, bench by bench.
