.. Written by scripts/datasheet_table.py from the sign-off run named below.

From the CI run of commit 5ad0390 on a clean clone with an empty HOME (2026-12-21): the schematic blocks with the extracted string for the channel benches, the schematic for benches without the string, the model for its rows.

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
     - 0.02492
     - 0.03586
     - 0.06554
     - LSB
     - schematic, extracted string
   * - \|VOUT - 1.2 V\| at code 512 after power-up calibration, in every mismatch sample
     - <= 3
     - 0.03029
     -
     - 0.7616
     - LSB
     - schematic, extracted string
   * - EN rising to a calibrated VOUT within 0.5 LSB of its code, 1 MHz clock, transistors with the logic
     - <= 60
     - 46.55
     - 46.56
     - 46.6
     - us
     - schematic, extracted string
   * - code 480 to 544 and back into 50 pF, to within 0.5 LSB; the slower of the two steps
     - <= 4
     - 0.426
     - 0.7379
     - 1.126
     - us
     - schematic, extracted string
   * - output buffer loop gain with its rsil feedback network and the load
     - >= 50
     - 59.01
     - 71.75 to 77.44
     - 82.28
     - deg
     - schematic
   * - rms noise at VOUT from 10 Hz to 100 kHz at code 528, from .noise
     - <= 150
     - 66.68
     - 73.22
     - 77.74
     - uV
     - schematic, extracted string
   * - VDD, VDDL and VREF currents together at code 1023, comparator off, averaged in a transient
     - <= 300
     - 168
     - 168
     - 168
     - uA
     - schematic, extracted string
   * - worst \|VOUT error\| over codes 32, 528 and 1000 after calibration
     - <= 4
     - 0.3921
     - 0.3921
     - 0.3921
     - LSB
     - schematic, extracted string
   * - worst \|VOUT error\| over codes 32, 528 and 1000 after calibration
     - <= 4
     - 0.3699
     - 0.3921
     - 0.413
     - LSB
     - schematic, extracted string
   * - time for the bias current to come within 5% of its final value, from EN rising, and from VDD crossing 90% in a ramp with EN high; the later
     - <= 10
     - 0.7178
     - 0.7178
     - 1.291
     - us
     - schematic
   * - \|model - transistors\| of the worst boundary DNL, both at the same corner
     - <= 0.1
     - 0.002163
     - 0.004339
     - 0.01292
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
     - 19.5
     - 19.5
     - 19.5
     - ns
     - routed logic
   * - worst hold slack at slow and fast corners with a 5% derate
     - >= 0
     - 0.0596
     - 0.0596
     - 0.0596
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
     - 0.8539
     - LSB
     - model
   * - \|VOUT error\| at code 1000 after calibration, as a share of its ideal value (stretch)
     - <= 0.5
     - 0.03699
     - 0.03921
     - 0.0413
     - %
     - schematic, extracted string
   * - signed VOUT - 1.2 V at code 512 with the trim at its middle code, before calibration (stretch)
     - printed
     - -7.215
     -
     - 2.705
     - LSB
     - schematic, extracted string
   * - bias start-up time at slow_cold with VDD 3.6 V and VDDL 1.32 V
     - <= 10
     - 0.7044
     -
     - 0.7044
     - us
     - schematic
   * - highest VOUT from PWREN rising to ready at midscale with 50 pF, within 50 mV of 1.2 V, in every mismatch sample
     - <= 1.25
     - 1.209
     -
     - 1.226
     - V
     - schematic, extracted string
   * - highest VOUT from EN rising to ready with the logic in the loop and 50 pF
     - <= 1.25
     - 1.201
     - 1.201
     - 1.202
     - V
     - schematic, extracted string
   * - VOUT at code 512 from the operating point against a power-up transient, so the operating point converges to the state the circuit reaches
     - <= 0.5
     - 1.466e-05
     - 9.771e-05
     - 0.00753
     - LSB
     - schematic, extracted string
   * - VOUT from the operating point with PWREN low, found with no rshunt and no transient fallback
     - -10 to 10
     - 1.477e-09
     - 4.089e-06
     - 0.002209
     - mV
     - schematic, extracted string
   * - rejection from VDD to VOUT at 1 kHz, code 528, trim 64, 50 pF
     - >= 60
     - 67.12
     - 69.73
     - 74.05
     - dB
     - schematic, extracted string
   * - rejection from VDD to VOUT at 100 kHz, code 528, trim 64, 50 pF
     - >= 40
     - 43.78
     - 46.42
     - 48.42
     - dB
     - schematic, extracted string
   * - rejection from VDDL to VOUT at 100 kHz, printed beside the VDD rows (stretch)
     - >= 60
     - 180.7
     - 188.7
     - 188.7
     - dB
     - schematic, extracted string
   * - VOUT peak to peak with 100 mV peak to peak of 100 kHz on VDD, code 528, printed beside the VDD rows (stretch)
     - <= 1
     - 0.3802
     - 0.478
     - 0.6472
     - mV
     - schematic, extracted string
   * - buffer phase margin with VOUT at 0.075, 1.2 and 2.4 V
     - >= 50
     - 56
     - 69.62 to 77.44
     - 82.28
     - deg
     - schematic
   * - VOUT moved up from trim code 64 to 126 at midscale
     - >= 30
     - 32.15
     - 34.86
     - 37.69
     - mV
     - schematic, extracted string
   * - VOUT moved down from trim code 64 to 0 at midscale
     - >= 30
     - 33.17
     - 35.98
     - 38.89
     - mV
     - schematic, extracted string
   * - largest search step (two half steps) at VOUT
     - <= 1.5
     - 1.036
     - 1.132
     - 1.221
     - mV
     - schematic, extracted string
   * - smallest half step at VOUT over the carries of all seven bits and the top code, not negative
     - >= 0
     - 0.507
     - 0.559
     - 0.599
     - mV
     - schematic, extracted string
   * - magnitude of the comparator input offset in every mismatch sample, with an ideal 5 uA bias sink, which the swapped searches cancel; 6 mV is over 3.5 sigma of the first cut
     - <= 6
     - 0.02441
     -
     - 4.028
     - mV
     - schematic
   * - strobe to CMPOUT on VDDL at 10 mV and at under 0.1 mV of overdrive, with an ideal 5 uA bias sink; the logic reads CMPOUT a whole cycle later
     - <= 100
     - 2.38
     - 2.426
     - 5.274
     - ns
     - schematic
   * - input-referred preamp noise from .noise with an ideal 5 uA bias sink, an estimate for a clocked circuit; under 40 % of a half trim step at VOUT
     - <= 200
     - 69.49
     - 80.81
     - 95.48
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
     - 2.753
     - 2.756
     - 2.764
     - V
     - schematic
   * - VDDL below which CLAMP holds every level shifter output low
     - 0.6 to 0.95
     - 0.7534
     - 0.8064
     - 0.8619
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
     - 7.721
     -
     - 7.784
     - ns
     - schematic
