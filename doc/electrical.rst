.. Written by scripts/datasheet_table.py from the sign-off run named below.

The figures come from the release run of 2026-12-21, ``signoff run --release signoff/regtap.toml`` on commit d0303b0.

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 9 9 7 22

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - worst \|DNL\| at VOUT over the 31 coarse boundaries (codes 32k-1 to 32k)
     - <= 0.5
     - 0.04436
     - 0.04436
     - 0.08923
     - LSB
     - schematic, extracted string
   * - \|VOUT - 1.2 V\| at code 512 after power-up calibration, in every mismatch sample
     - <= 3
     - 0.008533
     -
     - 0.3699
     - LSB
     - schematic, extracted string
   * - EN rising to a calibrated VOUT within 0.5 LSB of its code, 1 MHz clock, transistors with the logic
     - <= 60
     - 46.5
     - 46.5
     - 46.5
     - us
     - schematic, extracted string
   * - code 480 to 544 and back into 50 pF, to within 0.5 LSB; the slower of the two steps
     - <= 4
     - 0.4606
     - 0.7934
     - 1.207
     - us
     - schematic, extracted string
   * - output buffer loop gain with its rsil feedback network and the load
     - >= 50
     - 59.45
     - 71.13 to 75.74
     - 80.52
     - deg
     - schematic
   * - rms noise at VOUT from 10 Hz to 100 kHz at code 528, from .noise
     - <= 150
     - 66.23
     - 72.56
     - 76.38
     - uV
     - schematic, extracted string
   * - VDD, VDDL and VREF currents together at code 1023, comparator off, averaged in a transient
     - <= 300
     - 165.9
     - 165.9
     - 165.9
     - uA
     - schematic, extracted string
   * - worst \|VOUT error\| over codes 32, 528 and 1000 after calibration
     - <= 4
     - 0.419
     - 0.419
     - 0.419
     - LSB
     - schematic, extracted string
   * - worst \|VOUT error\| over codes 32, 528 and 1000 after calibration
     - <= 4
     - 0.4023
     - 0.419
     - 0.419
     - LSB
     - schematic, extracted string
   * - time for the bias current to come within 5% of its final value, from EN rising, and from VDD crossing 90% in a ramp with EN high; the later
     - <= 10
     - 0.9242
     - 1.014
     - 1.171
     - us
     - schematic
   * - \|model - transistors\| of the worst boundary DNL, both at the same corner
     - <= 0.1
     - 0.001675
     - 0.004175
     - 0.01491
     - LSB
     - model
   * - failed checks of the self-checking bench around the behavioural channel
     - <= 0
     - 0
     - 0
     - 0
     -
     - RTL in Icarus
   * - output bits left unknown after reset
     - <= 0
     - 0
     - 0
     - 0
     -
     - RTL in Icarus
   * - worst setup slack at slow and fast corners with a 5% derate
     - >= 0
     - 19.49
     - 19.49
     - 19.49
     - ns
     - routed logic
   * - worst hold slack at slow and fast corners with a 5% derate
     - >= 0
     - 0.1117
     - 0.1117
     - 0.1117
     - ns
     - routed logic
   * - violations left after detailed routing
     - <= 0
     - 0
     - 0
     - 0
     -
     - routed logic
   * - worst \|INL\| over codes 32 to 1023, 99.7th percentile of the model's fixed-seed mismatch draws (stretch)
     - <= 1
     - 0.8477
     - 0.8483
     - 0.8522
     - LSB
     - model
   * - \|VOUT error\| at code 1000 after calibration, as a share of its ideal value (stretch)
     - <= 0.5
     - 0.04023
     - 0.0419
     - 0.0419
     - %
     - schematic, extracted string
   * - signed VOUT - 1.2 V at code 512 with the trim at its middle code, before calibration (stretch)
     - printed
     - -2.996
     -
     - 1.383
     - LSB
     - schematic, extracted string
   * - bias start-up time at slow_cold with VDD 3.6 V and VDDL 1.32 V
     - <= 10
     - 0.9346
     -
     - 0.9346
     - us
     - schematic
   * - highest VOUT from PWREN rising to ready at midscale with 50 pF, within 50 mV of 1.2 V, in every mismatch sample
     - <= 1.25
     - 1.21
     -
     - 1.234
     - V
     - schematic, extracted string
   * - highest VOUT from EN rising to ready with the logic in the loop and 50 pF
     - <= 1.25
     - 1.201
     - 1.208
     - 1.228
     - V
     - schematic, extracted string
   * - VOUT at code 512 from the operating point against a power-up transient, so the operating point converges to the state the circuit reaches
     - <= 0.5
     - 1.758e-05
     - 0.0001445
     - 0.002109
     - LSB
     - schematic, extracted string
   * - buffer phase margin with VOUT at 0.075, 1.2 and 2.4 V
     - >= 50
     - 57.15
     - 69.93 to 75.74
     - 80.52
     - deg
     - schematic
   * - VOUT moved up from trim code 64 to 126 at midscale
     - >= 30
     - 33.07
     - 34.94
     - 36.63
     - mV
     - schematic, extracted string
   * - VOUT moved down from trim code 64 to 0 at midscale
     - >= 30
     - 34.11
     - 36.06
     - 37.8
     - mV
     - schematic, extracted string
   * - largest search step (two half steps) at VOUT
     - <= 1.5
     - 1.065
     - 1.14
     - 1.184
     - mV
     - schematic, extracted string
   * - smallest half step at VOUT over the carries of all seven bits and the top code, not negative
     - >= 0
     - 0.519
     - 0.56
     - 0.585
     - mV
     - schematic, extracted string
   * - magnitude of the comparator input offset in every mismatch sample, which the swapped searches cancel; 6 mV is over 3.5 sigma of the first cut
     - <= 6
     - 0.02441
     -
     - 4.028
     - mV
     - schematic
   * - strobe to CMPOUT on VDDL at 10 mV and at under 0.1 mV of overdrive; the logic reads CMPOUT a whole cycle later
     - <= 100
     - 2.379
     - 2.416
     - 5.276
     - ns
     - schematic
   * - input-referred preamp noise from .noise, an estimate for a clocked circuit; under 40 % of a half trim step at VOUT
     - <= 200
     - 69.52
     - 80.86
     - 95.53
     - uV
     - schematic
   * - VDD at which SUPOK rises, compared with VREF, so that no calibration is made below 2.7 V
     - 2.7 to 2.9
     - 2.843
     - 2.85
     - 2.856
     - V
     - schematic
   * - VDD at which SUPOK falls
     - 2.7 to 2.9
     - 2.754
     - 2.757
     - 2.764
     - V
     - schematic
   * - VDDL below which CLAMP holds every level shifter output low
     - 0.6 to 0.95
     - 0.7533
     - 0.8063
     - 0.8618
     - V
     - schematic
   * - SUPOK falls during a VDDL dip to 0.4 V, so that the logic restarts calibration
     - >= 1
     - 1
     - 1
     - 1
     -
     - schematic
   * - SUPOK falls while VREF is absent
     - >= 1
     - 1
     - 1
     - 1
     -
     - schematic
   * - both level shifters flip each way with mismatch
     - >= 1
     - 1
     -
     - 1
     -
     - schematic
   * - worst level-shifter delay, rise or fall
     - <= 100
     - 7.191
     -
     - 7.268
     - ns
     - schematic
