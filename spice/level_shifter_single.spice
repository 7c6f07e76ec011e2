* level shifter, VDDL to VDD, true output only

* pin     dir     function
* vdd     supply  3.0 to 3.6 V
* vddl    supply  logic supply, 1.08 to 1.32 V
* vss     supply  ground
* in      in      logic input, VDDL level
* clamp   in      VDD level, high forces out low while VDDL is down
* clampb  in      complement of clamp
* out     out     in at VDD level

.subckt level_shifter_single vdd vddl vss in clamp clampb out

* invert the input on vddl
xpin inb in vddl vddl sg13_hv_pmos w=1u l=0.4u
xnin inb in vss vss sg13_hv_nmos w=0.5u l=0.45u

* pull down either side
* 2/0.45: beats the latch PMOS with 1.08 V of gate drive at mos_sf, 3.6 V, -40 C
xnset seta in vss vss sg13_hv_nmos w=2u l=0.45u
xnrst nodeb inb vss vss sg13_hv_nmos w=2u l=0.45u

* open the set leg under clamp
xnen nodea clampb seta vss sg13_hv_nmos w=3u l=0.45u
xnclamp nodeb clamp vss vss sg13_hv_nmos w=1u l=0.45u

* hold with the cross-coupled PMOS
* 0.3/4: long and weak, still flips with VDDL at 0.8 V at the worst corner
xpa nodea nodeb vdd vdd sg13_hv_pmos w=0.3u l=4u
xpb nodeb nodea vdd vdd sg13_hv_pmos w=0.3u l=4u

* buffer the output
* 2/0.4 and 1/0.45: a tap-switch pair, or sixteen tree gates, with their wiring
xpo out nodea vdd vdd sg13_hv_pmos w=2u l=0.4u
xno out nodea vss vss sg13_hv_nmos w=1u l=0.45u

.ends level_shifter_single
