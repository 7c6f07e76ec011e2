* regtap offset trim DAC

.subckt trim_dac vdd vss ibias trimh0 trimh1 trimh2 trimh3 trimh4 trimh5 trimhb0 trimhb1 trimhb2 trimhb3 trimhb4 trimhb5 trimp trimn

* divide the 5 uA input by 16
* The units copy the bias current, as the buffer's input pair does, so the step follows the pair's gm.
* sixteen 2/2 fingers against one, so the ratio holds over width effects
xref ibias ibias vdd vdd sg13_hv_pmos w=32u l=2u ng=16
xcopy ndiode ibias vdd vdd sg13_hv_pmos w=2u l=2u
* 2/8: long, so the two sides agree although their Vds differ
xndiode ndiode ndiode vss vss sg13_hv_nmos w=2u l=8u
xnsink unitref ndiode vss vss sg13_hv_nmos w=2u l=8u

* unit reference, 32 units of 2/8 in parallel
* 2/8 at about 10 nA: one unit moves VOUT by about 1.1 mV
xunitref unitref unitref vdd vdd sg13_hv_pmos w=64u l=8u ng=32

* binary units, one instance per unit
xu0_0 bit0 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu1_0 bit1 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu1_1 bit1 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu2_0 bit2 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu2_1 bit2 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu2_2 bit2 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu2_3 bit2 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu3_0 bit3 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu3_1 bit3 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu3_2 bit3 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu3_3 bit3 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu3_4 bit3 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu3_5 bit3 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu3_6 bit3 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu3_7 bit3 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_0 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_1 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_2 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_3 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_4 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_5 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_6 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_7 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_8 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_9 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_10 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_11 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_12 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_13 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_14 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu4_15 bit4 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_0 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_1 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_2 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_3 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_4 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_5 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_6 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_7 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_8 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_9 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_10 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_11 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_12 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_13 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_14 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_15 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_16 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_17 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_18 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_19 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_20 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_21 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_22 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_23 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_24 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_25 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_26 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_27 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_28 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_29 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_30 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u
xu5_31 bit5 unitref vdd vdd sg13_hv_pmos w=2u l=8u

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

.ends trim_dac
