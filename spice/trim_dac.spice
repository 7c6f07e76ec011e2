* regtap offset trim DAC

* pin        dir     function
* vdd        supply  3.0 to 3.6 V
* vss        supply  ground
* enh        in      enable, VDD level, high runs the trim DAC
* ibias      in      5 uA reference current, drawn by the bias block
* trimh0-6   in      trim code, VDD level, a high bit steers into trimp
* trimhb0-6  in      complement of trimh0-6
* trimp      out     trim current into the buffer's folded node
* trimn      out     trim current into the buffer's folded node

.subckt trim_dac vdd vss enh ibias trimh0 trimh1 trimh2 trimh3 trimh4 trimh5 trimh6 trimhb0 trimhb1 trimhb2 trimhb3 trimhb4 trimhb5 trimhb6 trimp trimn

* divide the 5 uA input by 16
* The units copy the bias current, as the buffer's input pair does, so the step follows the pair's gm.
* sixteen 2/2 fingers against one, so the ratio holds over width effects
xref ibias ibias vdd vdd sg13_hv_pmos w=32u l=2u ng=16
xcopy ndiode ibias vdd vdd sg13_hv_pmos w=2u l=2u
* 2/8: long, so the two sides agree although their Vds differ
xndiode ndiode ndiode vss vss sg13_hv_nmos w=2u l=8u
xnsink unitref ndiode vss vss sg13_hv_nmos w=2u l=8u

* unit reference, 64 half units of 2/8 in parallel
* 2/8 at about 5 nA: one half unit moves VOUT by about 0.55 mV
xunitref unitref unitref vdd vdd sg13_hv_pmos w=128u l=8u ng=64

* binary bits, each one device of its half units' total area
* Bit 0 is the half step that only the average uses. One device per bit has the mismatch of its units together.
xu0 bit0 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu1 bit1 unitref vdd vdd sg13_hv_pmos w=4u l=8u ng=2
xu2 bit2 unitref vdd vdd sg13_hv_pmos w=8u l=8u ng=4
xu3 bit3 unitref vdd vdd sg13_hv_pmos w=16u l=8u ng=8
xu4 bit4 unitref vdd vdd sg13_hv_pmos w=32u l=8u ng=16
xu5 bit5 unitref vdd vdd sg13_hv_pmos w=64u l=8u ng=32
xu6 bit6 unitref vdd vdd sg13_hv_pmos w=128u l=8u ng=64

* steering switches
* 1/0.5: the switch source rides one Vsg above the folded node, near 1 V
xsp0 trimp trimhb0 bit0 vdd sg13_hv_pmos w=1u l=0.5u
xsn0 trimn trimh0 bit0 vdd sg13_hv_pmos w=1u l=0.5u
xsp1 trimp trimhb1 bit1 vdd sg13_hv_pmos w=1u l=0.5u
xsn1 trimn trimh1 bit1 vdd sg13_hv_pmos w=1u l=0.5u
xsp2 trimp trimhb2 bit2 vdd sg13_hv_pmos w=1u l=0.5u
xsn2 trimn trimh2 bit2 vdd sg13_hv_pmos w=1u l=0.5u
xsp3 trimp trimhb3 bit3 vdd sg13_hv_pmos w=1u l=0.5u
xsn3 trimn trimh3 bit3 vdd sg13_hv_pmos w=1u l=0.5u
xsp4 trimp trimhb4 bit4 vdd sg13_hv_pmos w=1u l=0.5u
xsn4 trimn trimh4 bit4 vdd sg13_hv_pmos w=1u l=0.5u
xsp5 trimp trimhb5 bit5 vdd sg13_hv_pmos w=1u l=0.5u
xsn5 trimn trimh5 bit5 vdd sg13_hv_pmos w=1u l=0.5u
xsp6 trimp trimhb6 bit6 vdd sg13_hv_pmos w=1u l=0.5u
xsn6 trimn trimh6 bit6 vdd sg13_hv_pmos w=1u l=0.5u

* enable inverter
xenp enb enh vdd vdd sg13_hv_pmos w=1u l=0.5u
xenn enb enh vss vss sg13_hv_nmos w=1u l=0.5u

* park the references and the bits while disabled
* With no reference current the two diodes and the bit nodes had only leakage to hold
* them, and KLU found the powered-down operating point singular on the bit switches.
* 0.3/2: about 10 pA off at fast_hot, 0.2 % of a 5 nA half unit, as on the folded nodes
xoffdiode ndiode enb vss vss sg13_hv_nmos w=0.3u l=2u
xoffunit unitref enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xoffbit0 bit0 enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xoffbit1 bit1 enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xoffbit2 bit2 enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xoffbit3 bit3 enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xoffbit4 bit4 enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xoffbit5 bit5 enh vdd vdd sg13_hv_pmos w=0.3u l=2u
xoffbit6 bit6 enh vdd vdd sg13_hv_pmos w=0.3u l=2u

.ends trim_dac
