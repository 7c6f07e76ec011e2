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

## Set-up

Two commands set up a fresh clone and check it:

```
make test
make channel
```

`make test` compiles the calibration logic for d_cosim, installs pytest and
matplotlib from PyPI into `build/venv` (made with `/usr/bin/python3 -m venv`)
and runs the tests in `tests/`. The venv is installed once and reused by later
runs and by `make plots`, and it is installed again only when its package list
in the `Makefile` changes. A test run that collects no test fails.

`make channel` compiles the logic, draws the string core into
`build/layout/string_dac.gds` and runs the channel bench at one corner
(`CORNER=typical` unless you set it), which takes about 8 CPU minutes. The
bench simulates the string from its extracted layout and every other block
from its schematic, with regtap_ctrl in Icarus through d_cosim. The run is
left in `build/channel/CORNER`.

The machine must have these tools:

- ngspice 45 with d_cosim
- Icarus Verilog
- OpenROAD and Yosys, with the OpenROAD-flow-scripts in `$FLOW_HOME`
  (default `/opt/orfs/flow`)
- KLayout, with its Python module in `$PYTHON_EXE` (default
  `/opt/eda/bin/python`)
- the IHP SG13G2 PDK under `PDK_ROOT`
- Python 3, as `/usr/bin/python3` with its venv module for the venv and as
  `python3` on the PATH for the benches' scripts
- `signoff`, the sign-off command that this project needs.

`signoff` judges the project and builds nothing. Only a last line of
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that every failure is on
the pending list in `signoff/pending`. Every bench runs through `signoff sim`,
which supplies the models, the corner, the mismatch seed and the cells.

Each row of the results below is reproduced by the command next to it. The
benches with the string need `make layout` first, and those with the logic
need `make rtl`. `--corner` puts its corners in place of those of every row
of the bench, so the start-up command at four corners also runs the 3.6 V
point at each of them. A command runs one simulation at a time unless you add
`-j 2` or more. The last column is the CPU time of one run in the CI run
recorded in `doc/signoff_cost.rst`, so a command takes about that many
minutes times its runs. The operating-point command also prints the new row
for VOUT powered down.

| Results rows | Command | Runs | CPU minutes a run (CI run of 5ad0390, `doc/signoff_cost.rst`) |
|---|---|---|---|
| Boundary DNL at VOUT | `signoff sim signoff/regtap.toml dnl --corner typical,slow_cold,fast_hot,slow_hot` | 4 | 7.8 |
| Boundary DNL of the drawn string alone | `signoff sim signoff/string_dac.toml string --corner typical,slow_cold,fast_hot,slow_hot --samples 4` | 16 | 0.41 |
| Model against transistors, INL | `signoff sim signoff/regtap.toml model --corner typical,slow_cold,fast_hot,slow_hot` | 4 | 3.2 |
| Midscale error after and before calibration, highest VOUT from PWREN to ready | `signoff sim signoff/regtap.toml calibration --corner typical,slow_cold,fast_hot,slow_hot --samples 8` | 32 | 5.2 |
| Enable to calibrated, tracking error, full-scale error, highest VOUT from EN | `signoff sim signoff/regtap.toml channel --corner typical,slow_cold,fast_hot,slow_hot` | 4 | 8.7 |
| Step 480 to 544 and back | `signoff sim signoff/regtap.toml settle --corner typical,slow_cold,fast_hot,slow_hot` | 4 | 1.5 |
| Phase margin, 10 to 200 pF and at three VOUT levels | `signoff sim signoff/regtap.toml loop --corner typical,slow_cold,fast_hot,slow_hot` | 36 | 0.07 |
| Output noise | `signoff sim signoff/regtap.toml noise --corner typical,slow_cold,fast_hot,slow_hot` | 4 | 3.6 |
| Supply plus reference current | `signoff sim signoff/regtap.toml supply --corner typical` | 1 | 0.40 |
| Bias start-up | `signoff sim signoff/regtap.toml startup --corner typical,slow_cold,fast_hot,slow_hot` | 8 | 0.68 |
| Bias start-up at VDD 3.6 V, VDDL 1.32 V | `signoff sim signoff/regtap.toml startup --corner slow_cold` | 2 | 0.68 |
| Operating point against a power-up transient, rejection from VDD and VDDL, ripple with 100 mV of 100 kHz on VDD | `signoff sim signoff/regtap.toml op --corner typical,slow_cold,fast_hot,slow_hot` | 4 | 2.8 |
| Trim range, search step, smallest half step | `signoff sim signoff/regtap.toml trim --corner typical,slow_cold,fast_hot,slow_hot` | 4 | 1.9 |
| Comparator offset | `signoff sim signoff/regtap.toml offset --corner typical,slow_cold,fast_hot,slow_hot --samples 8` | 32 | 0.49 |
| Comparator decision time and input noise | `signoff sim signoff/regtap.toml comparator --corner typical,slow_cold,fast_hot,slow_hot` | 4 | 0.35 |
| VDD-good and VDDL thresholds | `signoff sim signoff/regtap.toml monitor --corner typical,slow_cold,fast_hot,slow_hot` | 4 | 0.72 |
| Level shifter at mos_sf | `signoff sim signoff/regtap.toml shifter_corner --corner slow_cold --samples 4` | 4 | 0.05 |
| Failed checks of the logic testbench, unknown output bits | `signoff sim signoff/regtap.toml logic` | 1 | 0.1 |
| Setup and hold slack, violations after routing | `signoff sim signoff/regtap.toml flow` | 1 | 3.9 |

The drawn string's DRC, LVS and extraction come from
`signoff run signoff/string_dac.toml`, which takes about 4 CPU minutes.

## Results

The figures below come from the CI run of commit 5ad0390 on a clean clone
with an empty HOME (2026-12-21), which ended in `SIGNOFF PASS` on both
configurations. Every block is simulated from its schematic except
string_dac, which every channel bench simulates from its extracted layout
(C only). The model's rows come from the model with its own transistor run,
and the logic rows from the RTL in Icarus and the routed logic. Worst is the
worst value over the corners, and over the mismatch samples where the row
has them. `doc/datasheet.rst` gives the least, typical and greatest value of
every row from the same run.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Boundary DNL at VOUT, worst of 31 | <= 0.5 LSB | 0.066 LSB | fast_hot | dnl |
| Model against transistors, worst boundary DNL | <= 0.1 LSB | 0.013 LSB | slow_hot | model |
| INL, codes 32 to 1023, 99.7th percentile of 1000 draws (stretch) | <= 1 LSB | 0.854 LSB | fast_hot | model |
| Midscale error after calibration, 32 samples | <= 3 LSB | 0.762 LSB | slow_hot sample 1 | calibration |
| Midscale error before calibration, same samples | printed | -7.21 to 2.70 LSB | | calibration |
| Highest VOUT from PWREN to ready, 32 samples | <= 1.25 V | 1.226 V | slow_hot sample 1 | calibration |
| Enable to calibrated, settled output | <= 60 us | 46.6 us | slow_cold | channel |
| Highest VOUT from EN to the end of calibration | <= 1.25 V | 1.202 V | fast_hot | channel |
| Phase margin, 10 to 200 pF | >= 50 deg | 59.0 deg | fast_hot, 200 pF | loop |
| Phase margin at VOUT 0.075, 1.2 and 2.4 V | >= 50 deg | 56.0 deg | fast_hot, 200 pF, 0.075 V | loop |
| Output noise, 10 Hz to 100 kHz, code 528 | <= 150 uV | 77.7 uV | slow_cold | noise |
| Supply plus reference current, code 1023 | <= 300 uA | 168.0 uA | typical only | supply |
| Rejection from VDD at 1 kHz, code 528 | >= 60 dB | 67.1 dB | slow_cold | op |
| Rejection from VDD at 100 kHz, code 528 | >= 40 dB | 43.8 dB | slow_cold | op |
| VOUT ripple, 100 mV peak to peak of 100 kHz on VDD (stretch) | <= 1 mV | 0.65 mV | slow_cold | op |
| Operating point against a power-up transient | <= 0.5 LSB | 0.0075 LSB | slow_cold | op |
| VOUT from the powered-down operating point | within 10 mV of VSS | 0.0022 mV | fast_hot | op |
| Trim range up and down from code 64 | >= 30 mV | +32.1 / -33.2 mV | slow_cold | trim |
| Comparator offset, 32 samples, with an ideal 5 uA bias sink | <= 6 mV | 4.03 mV | fast_hot sample 3 | offset |

Against the release run of commit d0303b0 the midscale error after
calibration grew from 0.370 to 0.762 LSB (slow_hot sample 1), still inside
its 3 LSB, with the new compensation, the cascoded bias and the reset at
code 0 all in between; which of them moved it has not been run apart. The
trim range at slow_cold fell from 33.1 / 34.1 to 32.1 / 33.2 mV, because the
cascoded bias gives slow_cold 3 % less current. The supply current rose from
165.9 to 168.0 uA with the bias block's cascode branch.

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

## Integrating

You place two parts: the analog channel, subcircuit `regtap` in
`spice/regtap.spice`, and its calibration logic, `regtap_ctrl` in
`rtl/regtap_ctrl.sv`, synthesised on sg13g2_stdcell and supplied from VDDL
(`make flow` places and routes it with the stock OpenROAD flow). The logic
outputs sel, fine, trim, swap, cmp_clk, cmp_en and pwr_en drive SEL, FINE,
TRIM, SWAP, CMPCLK, CMPEN and PWREN, and CMPOUT and SUPOK return to cmp_out
and supply_ok. In the channel bench each logic output passes through an
sg13g2_buf_1 on VDDL. You drive clk, en and code[9:0], and you read ready
and cal_sat. In the netlist the buses are single pins, sel0 to sel31, fine0
to fine4 and trim0 to trim6.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply and the high side of every level shifter |
| VDDL | supply | 1.08 to 1.32 V | logic supply, the low side of every level shifter, the comparator's output and SUPOK |
| VSS | supply | 0 V | ground |
| VREF | in | 1.2 V | top of the coarse string, the comparator's reference during calibration and the monitor's reference for VDD good |
| VOUT | out | 0 to 2.4 V | code x 2.344 mV, into 10 to 200 pF |
| SEL[31:0] | in | VDDL | one-hot coarse segment select |
| FINE[4:0] | in | VDDL | fine tap code |
| TRIM[6:0] | in | VDDL | offset-trim code in half steps |
| SWAP | in | VDDL | swaps the comparator inputs |
| CMPCLK | in | VDDL | comparator strobe |
| CMPEN | in | VDDL | comparator enable |
| PWREN | in | VDDL | powers the bias, buffer and trim DAC; low holds VOUT at VSS |
| CMPOUT | out | VDDL | comparator decision |
| SUPOK | out | VDDL | VDD, VDDL and VREF good; low holds the logic in reset |

The results hold for VDD from 3.0 to 3.6 V and VDDL from 1.08 to 1.32 V, the
supplies of the four corners in `doc/datasheet.rst`. The calibration, channel,
dnl, noise, op, settle, supply and trim benches drive VREF from a 1.2 V source
through 10 ohm with 10 pF at the pin, and their results hold for that source.
The coarse string draws its current from VREF whether or not the channel is
enabled (37.5 uA at typical and 40.9 uA at fast_hot in the vddl_absent runs).
The channel benches feed VDD and VDDL from ideal sources, and the
power-sequencing runs feed them through 10 ohm with 10 pF.

### Power sequencing

SUPOK stays low until VDD is above its rising threshold (2.843 to 2.856 V),
VDDL is above its threshold (0.753 to 0.862 V) and VREF is present, and
CLAMP holds every level shifter output low while VDDL is below that
threshold (monitor bench, release run). The channel and calibration benches
start from the operating point with VDD, VDDL and VREF up and raise EN at
1 us, and their results come from that sequence.

The power-sequencing runs of `make sequence` simulate other orders, with the
channel from its schematics, the extracted string and regtap_ctrl in
d_cosim, and `doc/sequencing.rst` gives every figure. With the present
buffer, which holds its output off until its bias has settled, the runs below
passed. The whole-channel runs at typical still had the comparator's earlier
NOR output latch.

| Run | Sequence | Corner and load | Highest VOUT |
|---|---|---|---|
| vdd_after_en | EN and VDDL up, VDD rising from 2 us | typical and slow_cold, 50 pF | 1.218 V |
| vddl_after_vdd | VDD rising from 1 us, VDDL from 8 us | typical, 50 pF | 1.218 V, at most one select high |
| en_pulse_cal | EN low for 1 us during search A | typical, 50 pF | 1.218 V |
| en_pulse_ready | EN low for 0.5 us at 8 us, preset calibrated at code 1023 | slow_cold, 200 pF | 1.221 V, but VOUT had not left VSS before the pulse |
| buffer_vdd_late, buffer_restart | buffer, bias and trim DAC alone, VDD late and a restart after EN low | every corner, 50 pF | 1.230 V |

These runs passed before the output hold was added and have not been
repeated since: vddl_absent at typical and fast_hot (no select high, VOUT
under 2 mV), vref_after_vdd at typical, low_vdd_cal at slow_cold and
op_vddl_absent at fast_hot.

Still open, and listed in `signoff/pending` under sequence_target: the
operating points of en_pulse_ready and op_vddl_absent at typical do not
converge, vddl_dip stops on the monitor's vddokb, buffer_restart at
slow_cold with 200 pF stops at the EN edge, en_pulse_ready must pulse after
VOUT has reached full scale, and vdd_ramp_slow, low_vdd_cal and the 10 and
200 pF start-up loads have not been repeated on the present buffer.

## Using the project

| Command | What it does |
|---|---|
| `make test` | installs `build/venv` if needed and runs the project's own tests |
| `make channel` | builds the logic and the string, then runs the channel bench at one corner (`CORNER=typical`) into `build/channel/CORNER` |
| `make rtl` | compiles the logic for d_cosim |
| `make layout` | draws string_dac into `build/layout/string_dac.gds` |
| `make venv` | installs pytest and matplotlib into `build/venv` |
| `make signoff` | runs every check of `signoff/regtap.toml` into `build/signoff/regtap` |
| `make flow` | places and routes the calibration logic with the stock OpenROAD flow into `build/flow` |
| `make plots RUN=build/signoff/regtap` | draws the datasheet curves into `doc/plots` from a sign-off run, with the venv's matplotlib |
| `make table RUN=build/signoff/regtap TITLE="..."` | writes the datasheet's electrical table, `doc/electrical.rst`, from a sign-off run |
| `make sequence` | runs the power-sequencing cases, outside CI |
| `make crossed` | runs each block's bench at the crossed corners, outside CI |

`.ci/run` does what continuous integration does, with `build/home` as its
HOME. It installs the Debian packages that it lacks, builds, runs `make test`
with the same venv that you get, runs `signoff run` on every configuration in
`signoff/`, prints the CPU minutes of each run and the time of each bench,
and prints the pending list.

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
