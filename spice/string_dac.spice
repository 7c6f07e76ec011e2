* Segmented resistor-string DAC

* pin        dir     function
* vref       in      top of the coarse string, 1.2 V
* vss        supply  ground, foot of the coarse string
* selh0-31   in      coarse one-hot select, VDD level
* fineh0-4   in      fine code, VDD level, fineh0 the LSB
* finehb0-4  in      complement of fineh0-4
* dac        out     selected tap, 0 to 1.2 V, no DC load

.subckt string_dac vref vss selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14 selh15 selh16 selh17 selh18 selh19 selh20 selh21 selh22 selh23 selh24 selh25 selh26 selh27 selh28 selh29 selh30 selh31 fineh0 fineh1 fineh2 fineh3 fineh4 finehb0 finehb1 finehb2 finehb3 finehb4 dac

* divide VREF into 32 segments
* 3/11.3: Ru 1.0k, unit sigma about 0.28 % for INL
xru0 tap1 vss vss rppd w=3u l=11.3u
xru1 tap2 tap1 vss rppd w=3u l=11.3u
xru2 tap3 tap2 vss rppd w=3u l=11.3u
xru3 tap4 tap3 vss rppd w=3u l=11.3u
xru4 tap5 tap4 vss rppd w=3u l=11.3u
xru5 tap6 tap5 vss rppd w=3u l=11.3u
xru6 tap7 tap6 vss rppd w=3u l=11.3u
xru7 tap8 tap7 vss rppd w=3u l=11.3u
xru8 tap9 tap8 vss rppd w=3u l=11.3u
xru9 tap10 tap9 vss rppd w=3u l=11.3u
xru10 tap11 tap10 vss rppd w=3u l=11.3u
xru11 tap12 tap11 vss rppd w=3u l=11.3u
xru12 tap13 tap12 vss rppd w=3u l=11.3u
xru13 tap14 tap13 vss rppd w=3u l=11.3u
xru14 tap15 tap14 vss rppd w=3u l=11.3u
xru15 tap16 tap15 vss rppd w=3u l=11.3u
xru16 tap17 tap16 vss rppd w=3u l=11.3u
xru17 tap18 tap17 vss rppd w=3u l=11.3u
xru18 tap19 tap18 vss rppd w=3u l=11.3u
xru19 tap20 tap19 vss rppd w=3u l=11.3u
xru20 tap21 tap20 vss rppd w=3u l=11.3u
xru21 tap22 tap21 vss rppd w=3u l=11.3u
xru22 tap23 tap22 vss rppd w=3u l=11.3u
xru23 tap24 tap23 vss rppd w=3u l=11.3u
xru24 tap25 tap24 vss rppd w=3u l=11.3u
xru25 tap26 tap25 vss rppd w=3u l=11.3u
xru26 tap27 tap26 vss rppd w=3u l=11.3u
xru27 tap28 tap27 vss rppd w=3u l=11.3u
xru28 tap29 tap28 vss rppd w=3u l=11.3u
xru29 tap30 tap29 vss rppd w=3u l=11.3u
xru30 tap31 tap30 vss rppd w=3u l=11.3u
xru31 vref tap31 vss rppd w=3u l=11.3u

* end the coarse string with dummies
xrud0 vss vss vss rppd w=3u l=11.3u
xrud1 vref vref vss rppd w=3u l=11.3u

* join segment k to FL and FH
* 8/0.45: Rsw 0.57k at tap 32 slow_hot (Vgs 1.8 V), Ioff 0.43 nA at fast_hot
xfl0 vss selh0 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh0 tap1 selh0 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl1 tap1 selh1 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh1 tap2 selh1 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl2 tap2 selh2 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh2 tap3 selh2 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl3 tap3 selh3 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh3 tap4 selh3 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl4 tap4 selh4 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh4 tap5 selh4 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl5 tap5 selh5 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh5 tap6 selh5 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl6 tap6 selh6 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh6 tap7 selh6 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl7 tap7 selh7 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh7 tap8 selh7 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl8 tap8 selh8 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh8 tap9 selh8 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl9 tap9 selh9 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh9 tap10 selh9 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl10 tap10 selh10 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh10 tap11 selh10 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl11 tap11 selh11 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh11 tap12 selh11 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl12 tap12 selh12 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh12 tap13 selh12 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl13 tap13 selh13 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh13 tap14 selh13 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl14 tap14 selh14 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh14 tap15 selh14 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl15 tap15 selh15 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh15 tap16 selh15 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl16 tap16 selh16 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh16 tap17 selh16 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl17 tap17 selh17 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh17 tap18 selh17 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl18 tap18 selh18 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh18 tap19 selh18 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl19 tap19 selh19 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh19 tap20 selh19 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl20 tap20 selh20 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh20 tap21 selh20 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl21 tap21 selh21 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh21 tap22 selh21 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl22 tap22 selh22 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh22 tap23 selh22 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl23 tap23 selh23 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh23 tap24 selh23 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl24 tap24 selh24 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh24 tap25 selh24 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl25 tap25 selh25 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh25 tap26 selh25 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl26 tap26 selh26 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh26 tap27 selh26 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl27 tap27 selh27 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh27 tap28 selh27 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl28 tap28 selh28 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh28 tap29 selh28 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl29 tap29 selh29 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh29 tap30 selh29 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl30 tap30 selh30 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh30 tap31 selh30 fh vss sg13_hv_nmos w=8u l=0.45u ng=1
xfl31 tap31 selh31 fl vss sg13_hv_nmos w=8u l=0.45u ng=1
xfh31 vref selh31 fh vss sg13_hv_nmos w=8u l=0.45u ng=1

* divide the segment into 32 steps
* 1/25.25: 37.5k, Rfine 0.72M at slow_hot keeps loading near 0.09 LSB
* Width 1 um rather than 0.5 um halves the unit sigma to 1 %.
xrf0 ftap1 fl vss rhigh w=1u l=25.25u
xrf1 ftap2 ftap1 vss rhigh w=1u l=25.25u
xrf2 ftap3 ftap2 vss rhigh w=1u l=25.25u
xrf3 ftap4 ftap3 vss rhigh w=1u l=25.25u
xrf4 ftap5 ftap4 vss rhigh w=1u l=25.25u
xrf5 ftap6 ftap5 vss rhigh w=1u l=25.25u
xrf6 ftap7 ftap6 vss rhigh w=1u l=25.25u
xrf7 ftap8 ftap7 vss rhigh w=1u l=25.25u
xrf8 ftap9 ftap8 vss rhigh w=1u l=25.25u
xrf9 ftap10 ftap9 vss rhigh w=1u l=25.25u
xrf10 ftap11 ftap10 vss rhigh w=1u l=25.25u
xrf11 ftap12 ftap11 vss rhigh w=1u l=25.25u
xrf12 ftap13 ftap12 vss rhigh w=1u l=25.25u
xrf13 ftap14 ftap13 vss rhigh w=1u l=25.25u
xrf14 ftap15 ftap14 vss rhigh w=1u l=25.25u
xrf15 ftap16 ftap15 vss rhigh w=1u l=25.25u
xrf16 ftap17 ftap16 vss rhigh w=1u l=25.25u
xrf17 ftap18 ftap17 vss rhigh w=1u l=25.25u
xrf18 ftap19 ftap18 vss rhigh w=1u l=25.25u
xrf19 ftap20 ftap19 vss rhigh w=1u l=25.25u
xrf20 ftap21 ftap20 vss rhigh w=1u l=25.25u
xrf21 ftap22 ftap21 vss rhigh w=1u l=25.25u
xrf22 ftap23 ftap22 vss rhigh w=1u l=25.25u
xrf23 ftap24 ftap23 vss rhigh w=1u l=25.25u
xrf24 ftap25 ftap24 vss rhigh w=1u l=25.25u
xrf25 ftap26 ftap25 vss rhigh w=1u l=25.25u
xrf26 ftap27 ftap26 vss rhigh w=1u l=25.25u
xrf27 ftap28 ftap27 vss rhigh w=1u l=25.25u
xrf28 ftap29 ftap28 vss rhigh w=1u l=25.25u
xrf29 ftap30 ftap29 vss rhigh w=1u l=25.25u
xrf30 ftap31 ftap30 vss rhigh w=1u l=25.25u
xrf31 fh ftap31 vss rhigh w=1u l=25.25u

* end the fine string with dummies
xrfd0 fl fl vss rhigh w=1u l=25.25u
xrfd1 fh fh vss rhigh w=1u l=25.25u

* select one fine tap, LSB level first
* 2/0.45: no DC current, five in series 12k at slow_hot against 0.3M of string
xt0_0 fl finehb0 t1_0 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_1 ftap1 fineh0 t1_0 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_2 ftap2 finehb0 t1_1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_3 ftap3 fineh0 t1_1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_4 ftap4 finehb0 t1_2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_5 ftap5 fineh0 t1_2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_6 ftap6 finehb0 t1_3 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_7 ftap7 fineh0 t1_3 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_8 ftap8 finehb0 t1_4 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_9 ftap9 fineh0 t1_4 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_10 ftap10 finehb0 t1_5 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_11 ftap11 fineh0 t1_5 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_12 ftap12 finehb0 t1_6 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_13 ftap13 fineh0 t1_6 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_14 ftap14 finehb0 t1_7 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_15 ftap15 fineh0 t1_7 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_16 ftap16 finehb0 t1_8 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_17 ftap17 fineh0 t1_8 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_18 ftap18 finehb0 t1_9 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_19 ftap19 fineh0 t1_9 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_20 ftap20 finehb0 t1_10 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_21 ftap21 fineh0 t1_10 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_22 ftap22 finehb0 t1_11 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_23 ftap23 fineh0 t1_11 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_24 ftap24 finehb0 t1_12 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_25 ftap25 fineh0 t1_12 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_26 ftap26 finehb0 t1_13 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_27 ftap27 fineh0 t1_13 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_28 ftap28 finehb0 t1_14 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_29 ftap29 fineh0 t1_14 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_30 ftap30 finehb0 t1_15 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt0_31 ftap31 fineh0 t1_15 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_0 t1_0 finehb1 t2_0 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_1 t1_1 fineh1 t2_0 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_2 t1_2 finehb1 t2_1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_3 t1_3 fineh1 t2_1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_4 t1_4 finehb1 t2_2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_5 t1_5 fineh1 t2_2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_6 t1_6 finehb1 t2_3 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_7 t1_7 fineh1 t2_3 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_8 t1_8 finehb1 t2_4 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_9 t1_9 fineh1 t2_4 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_10 t1_10 finehb1 t2_5 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_11 t1_11 fineh1 t2_5 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_12 t1_12 finehb1 t2_6 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_13 t1_13 fineh1 t2_6 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_14 t1_14 finehb1 t2_7 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt1_15 t1_15 fineh1 t2_7 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt2_0 t2_0 finehb2 t3_0 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt2_1 t2_1 fineh2 t3_0 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt2_2 t2_2 finehb2 t3_1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt2_3 t2_3 fineh2 t3_1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt2_4 t2_4 finehb2 t3_2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt2_5 t2_5 fineh2 t3_2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt2_6 t2_6 finehb2 t3_3 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt2_7 t2_7 fineh2 t3_3 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt3_0 t3_0 finehb3 t4_0 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt3_1 t3_1 fineh3 t4_0 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt3_2 t3_2 finehb3 t4_1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt3_3 t3_3 fineh3 t4_1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xt4_0 t4_0 finehb4 dac vss sg13_hv_nmos w=2u l=0.45u ng=1
xt4_1 t4_1 fineh4 dac vss sg13_hv_nmos w=2u l=0.45u ng=1

.ends string_dac
