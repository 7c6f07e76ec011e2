* supply monitor

* pin     dir     function
* vdd     supply  3.0 to 3.6 V, also the monitored supply
* vddl    supply  logic supply, monitored
* vss     supply  ground
* vref    in      bench reference, 1.2 V, monitored
* supok   out     VDDL level, high a delay after VDD, VDDL and VREF are all good
* clamp   out     VDD level, high while VDDL is low
* clampb  out     complement of clamp

.subckt supply_monitor vdd vddl vss vref supok clamp clampb

* generate the bias
* 2/4 diode over 2.2 Mohm of rhigh: about 1 uA at 3.3 V, and it needs no start-up
xpbias pb pb vdd vdd sg13_hv_pmos w=2u l=4u
xrb1 pb bias1 vss rhigh w=0.5u l=75u
xrb2 bias1 bias2 vss rhigh w=0.5u l=75u
xrb3 bias2 bias3 vss rhigh w=0.5u l=75u
xrb4 bias3 bias4 vss rhigh w=0.5u l=75u
xrb5 bias4 bias5 vss rhigh w=0.5u l=75u
xrb6 bias5 bias6 vss rhigh w=0.5u l=75u
xrb7 bias6 bias7 vss rhigh w=0.5u l=75u
xrb8 bias7 bias8 vss rhigh w=0.5u l=75u
xrb9 bias8 bias9 vss rhigh w=0.5u l=75u
xrb10 bias9 vss vss rhigh w=0.5u l=75u

* divide VDD
* Keep the threshold above 2.7 V, because a calibration made at a lower VDD keeps a trim code that is wrong at 3.0 V.
* 94 matched 35 kohm units, 3.3 Mohm. Taps at 40 and 26 units: VDD good above 1.2 V x 94/40 = 2.82 V, VREF present above 0.28 VDD.
xrd1 div1 vss vss rhigh w=1u l=24.5u
xrd2 div2 div1 vss rhigh w=1u l=24.5u
xrd3 div3 div2 vss rhigh w=1u l=24.5u
xrd4 div4 div3 vss rhigh w=1u l=24.5u
xrd5 div5 div4 vss rhigh w=1u l=24.5u
xrd6 div6 div5 vss rhigh w=1u l=24.5u
xrd7 div7 div6 vss rhigh w=1u l=24.5u
xrd8 div8 div7 vss rhigh w=1u l=24.5u
xrd9 div9 div8 vss rhigh w=1u l=24.5u
xrd10 div10 div9 vss rhigh w=1u l=24.5u
xrd11 div11 div10 vss rhigh w=1u l=24.5u
xrd12 div12 div11 vss rhigh w=1u l=24.5u
xrd13 div13 div12 vss rhigh w=1u l=24.5u
xrd14 div14 div13 vss rhigh w=1u l=24.5u
xrd15 div15 div14 vss rhigh w=1u l=24.5u
xrd16 div16 div15 vss rhigh w=1u l=24.5u
xrd17 div17 div16 vss rhigh w=1u l=24.5u
xrd18 div18 div17 vss rhigh w=1u l=24.5u
xrd19 div19 div18 vss rhigh w=1u l=24.5u
xrd20 div20 div19 vss rhigh w=1u l=24.5u
xrd21 div21 div20 vss rhigh w=1u l=24.5u
xrd22 div22 div21 vss rhigh w=1u l=24.5u
xrd23 div23 div22 vss rhigh w=1u l=24.5u
xrd24 div24 div23 vss rhigh w=1u l=24.5u
xrd25 div25 div24 vss rhigh w=1u l=24.5u
xrd26 div26 div25 vss rhigh w=1u l=24.5u
xrd27 div27 div26 vss rhigh w=1u l=24.5u
xrd28 div28 div27 vss rhigh w=1u l=24.5u
xrd29 div29 div28 vss rhigh w=1u l=24.5u
xrd30 div30 div29 vss rhigh w=1u l=24.5u
xrd31 div31 div30 vss rhigh w=1u l=24.5u
xrd32 div32 div31 vss rhigh w=1u l=24.5u
xrd33 div33 div32 vss rhigh w=1u l=24.5u
xrd34 div34 div33 vss rhigh w=1u l=24.5u
xrd35 div35 div34 vss rhigh w=1u l=24.5u
xrd36 div36 div35 vss rhigh w=1u l=24.5u
xrd37 div37 div36 vss rhigh w=1u l=24.5u
xrd38 div38 div37 vss rhigh w=1u l=24.5u
xrd39 div39 div38 vss rhigh w=1u l=24.5u
xrd40 div40 div39 vss rhigh w=1u l=24.5u
xrd41 div41 div40 vss rhigh w=1u l=24.5u
xrd42 div42 div41 vss rhigh w=1u l=24.5u
xrd43 div43 div42 vss rhigh w=1u l=24.5u
xrd44 div44 div43 vss rhigh w=1u l=24.5u
xrd45 div45 div44 vss rhigh w=1u l=24.5u
xrd46 div46 div45 vss rhigh w=1u l=24.5u
xrd47 div47 div46 vss rhigh w=1u l=24.5u
xrd48 div48 div47 vss rhigh w=1u l=24.5u
xrd49 div49 div48 vss rhigh w=1u l=24.5u
xrd50 div50 div49 vss rhigh w=1u l=24.5u
xrd51 div51 div50 vss rhigh w=1u l=24.5u
xrd52 div52 div51 vss rhigh w=1u l=24.5u
xrd53 div53 div52 vss rhigh w=1u l=24.5u
xrd54 div54 div53 vss rhigh w=1u l=24.5u
xrd55 div55 div54 vss rhigh w=1u l=24.5u
xrd56 div56 div55 vss rhigh w=1u l=24.5u
xrd57 div57 div56 vss rhigh w=1u l=24.5u
xrd58 div58 div57 vss rhigh w=1u l=24.5u
xrd59 div59 div58 vss rhigh w=1u l=24.5u
xrd60 div60 div59 vss rhigh w=1u l=24.5u
xrd61 div61 div60 vss rhigh w=1u l=24.5u
xrd62 div62 div61 vss rhigh w=1u l=24.5u
xrd63 div63 div62 vss rhigh w=1u l=24.5u
xrd64 div64 div63 vss rhigh w=1u l=24.5u
xrd65 div65 div64 vss rhigh w=1u l=24.5u
xrd66 div66 div65 vss rhigh w=1u l=24.5u
xrd67 div67 div66 vss rhigh w=1u l=24.5u
xrd68 div68 div67 vss rhigh w=1u l=24.5u
xrd69 div69 div68 vss rhigh w=1u l=24.5u
xrd70 div70 div69 vss rhigh w=1u l=24.5u
xrd71 div71 div70 vss rhigh w=1u l=24.5u
xrd72 div72 div71 vss rhigh w=1u l=24.5u
xrd73 div73 div72 vss rhigh w=1u l=24.5u
xrd74 div74 div73 vss rhigh w=1u l=24.5u
xrd75 div75 div74 vss rhigh w=1u l=24.5u
xrd76 div76 div75 vss rhigh w=1u l=24.5u
xrd77 div77 div76 vss rhigh w=1u l=24.5u
xrd78 div78 div77 vss rhigh w=1u l=24.5u
xrd79 div79 div78 vss rhigh w=1u l=24.5u
xrd80 div80 div79 vss rhigh w=1u l=24.5u
xrd81 div81 div80 vss rhigh w=1u l=24.5u
xrd82 div82 div81 vss rhigh w=1u l=24.5u
xrd83 div83 div82 vss rhigh w=1u l=24.5u
xrd84 div84 div83 vss rhigh w=1u l=24.5u
xrd85 div85 div84 vss rhigh w=1u l=24.5u
xrd86 div86 div85 vss rhigh w=1u l=24.5u
xrd87 div87 div86 vss rhigh w=1u l=24.5u
xrd88 div88 div87 vss rhigh w=1u l=24.5u
xrd89 div89 div88 vss rhigh w=1u l=24.5u
xrd90 div90 div89 vss rhigh w=1u l=24.5u
xrd91 div91 div90 vss rhigh w=1u l=24.5u
xrd92 div92 div91 vss rhigh w=1u l=24.5u
xrd93 div93 div92 vss rhigh w=1u l=24.5u
xrd94 vdd div93 vss rhigh w=1u l=24.5u

* add hysteresis
* Short the top unit while VDD is good, so that the falling threshold is 1.2 V x 93/40 = 2.79 V.
* The comparator lags a 36 mV/us ramp by about 30 mV each way, so the hysteresis stays small to keep both edges inside 2.7 to 2.9 V.
xphys vdd vddokb div93 vdd sg13_hv_pmos w=1u l=0.4u

* compare VDD with VREF, cmp1 low while div40 is above vref
* A dead VREF input leaves only the div40 side conducting, so a low VDD reads as bad.
* 0.6/4 tail: 0.3 uA
xptail1 tail1 pb vdd vdd sg13_hv_pmos w=0.6u l=4u
* 4/4 pair: sigma 1.6 mV, 3.8 mV at VDD
xpref1 mirror1 vref tail1 vdd sg13_hv_pmos w=4u l=4u
xpdiv1 cmp1 div40 tail1 vdd sg13_hv_pmos w=4u l=4u
xnmd1 mirror1 mirror1 vss vss sg13_hv_nmos w=1u l=4u
xnmo1 cmp1 mirror1 vss vss sg13_hv_nmos w=1u l=4u

* check that VREF is present, cmp2 low while vref is above div26
xptail2 tail2 pb vdd vdd sg13_hv_pmos w=0.6u l=4u
xpdiv2 mirror2 div26 tail2 vdd sg13_hv_pmos w=4u l=4u
xpref2 cmp2 vref tail2 vdd sg13_hv_pmos w=4u l=4u
xnmd2 mirror2 mirror2 vss vss sg13_hv_nmos w=1u l=4u
xnmo2 cmp2 mirror2 vss vss sg13_hv_nmos w=1u l=4u

* square up the comparator outputs
* Use long inverters to keep the crossing current small while VDD ramps slowly.
xpok1 vddok cmp1 vdd vdd sg13_hv_pmos w=0.5u l=2u
xnok1 vddok cmp1 vss vss sg13_hv_nmos w=0.5u l=2u
xpokb vddokb vddok vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xnokb vddokb vddok vss vss sg13_hv_nmos w=0.5u l=0.45u
xpok2 vrefok cmp2 vdd vdd sg13_hv_pmos w=0.5u l=2u
xnok2 vrefok cmp2 vss vss sg13_hv_nmos w=0.5u l=2u

* detect VDDL at the NMOS threshold plus the overdrive for 0.15 uA
xpdet vlow pb vdd vdd sg13_hv_pmos w=0.3u l=4u
* 1.2/10: about 0.2 V of overdrive at 0.15 uA, trip 0.70 to 0.90 V over the corners
xndet vlow vddl vss vss sg13_hv_nmos w=1.2u l=10u
xpvg vlgood vlow vdd vdd sg13_hv_pmos w=0.5u l=2u
xnvg vlgood vlow vss vss sg13_hv_nmos w=0.5u l=2u

* drive the clamp of every level shifter
xpcl clamp vlgood vdd vdd sg13_hv_pmos w=2u l=0.4u
xncl clamp vlgood vss vss sg13_hv_nmos w=1u l=0.45u

* invert the clamp once for every level shifter
* 4/0.4 and 2/0.45: 48 set-leg gates of 3/0.45, about 0.6 pF, in about 10 ns
xpclb clampb clamp vdd vdd sg13_hv_pmos w=4u l=0.4u
xnclb clampb clamp vss vss sg13_hv_nmos w=2u l=0.45u

* delay the release by about 5 us after VDDL is good
* Restart on every VDDL dip, so that the logic is held in reset until VDDL has finished its rise and calibration runs again.
xpdly dlysrc pb vdd vdd sg13_hv_pmos w=0.3u l=10u
xpdsw dlycap clamp dlysrc vdd sg13_hv_pmos w=0.5u l=0.4u
xndrs dlycap clamp vss vss sg13_hv_nmos w=0.5u l=0.45u
* 12.5x12.5 um MIM, 230 fF charged by about 60 nA
xcdly dlycap vss cap_cmim w=12.5u l=12.5u
xpdl1 dlyb dlycap vdd vdd sg13_hv_pmos w=0.5u l=4u
xndl1 dlyb dlycap vss vss sg13_hv_nmos w=0.5u l=4u
xpdl2 dly dlyb vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xndl2 dly dlyb vss vss sg13_hv_nmos w=0.5u l=0.45u

* combine the four conditions
xpa1 allb vddok vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xpa2 allb vrefok vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xpa3 allb vlgood vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xpa4 allb dly vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xna1 allb vddok and1 vss sg13_hv_nmos w=1u l=0.45u
xna2 and1 vrefok and2 vss sg13_hv_nmos w=1u l=0.45u
xna3 and2 vlgood and3 vss sg13_hv_nmos w=1u l=0.45u
xna4 and3 dly vss vss sg13_hv_nmos w=1u l=0.45u
* Pull each inner node of the stack to VDD while the NMOS below it is off, so that no
* node sits between two off devices. allb is high then, so nothing conducts.
* 0.5/0.4 as the NAND's own PMOS: it only sets a level
xpn1 and1 vrefok vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xpn2 and2 vlgood vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xpn3 and3 dly vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xpgd good allb vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xngd good allb vss vss sg13_hv_nmos w=0.5u l=0.45u

* shift down to vddl
* Use two stages, so that a dead VDD domain (good at 0 V) reads as supok low.
* 0.5/2 NMOS: the first stage also ignores good below about 0.7 V while VDD is still low.
xpsh1 supokb good vddl vddl sg13_hv_pmos w=2u l=0.4u
xnsh1 supokb good vss vss sg13_hv_nmos w=0.5u l=2u
xpsh2 supok supokb vddl vddl sg13_hv_pmos w=2u l=0.4u
xnsh2 supok supokb vss vss sg13_hv_nmos w=1u l=0.45u

.ends supply_monitor
