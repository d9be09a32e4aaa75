.subckt weight_dac code0 code1 code2 code3 code4 code5 code6 vtop vfloor vout vdd vss

* STRING
* 15.625 ohm segments (2 kohm a string) keep the tap impedance under 0.5 kohm for the heavy vw_main load
Rsegment0 vfloor tap1 {15.625*res_scale}
Rsegment1 tap1 tap2 {15.625*res_scale}
Rsegment2 tap2 tap3 {15.625*res_scale}
Rsegment3 tap3 tap4 {15.625*res_scale}
Rsegment4 tap4 tap5 {15.625*res_scale}
Rsegment5 tap5 tap6 {15.625*res_scale}
Rsegment6 tap6 tap7 {15.625*res_scale}
Rsegment7 tap7 tap8 {15.625*res_scale}
Rsegment8 tap8 tap9 {15.625*res_scale}
Rsegment9 tap9 tap10 {15.625*res_scale}
Rsegment10 tap10 tap11 {15.625*res_scale}
Rsegment11 tap11 tap12 {15.625*res_scale}
Rsegment12 tap12 tap13 {15.625*res_scale}
Rsegment13 tap13 tap14 {15.625*res_scale}
Rsegment14 tap14 tap15 {15.625*res_scale}
Rsegment15 tap15 tap16 {15.625*res_scale}
Rsegment16 tap16 tap17 {15.625*res_scale}
Rsegment17 tap17 tap18 {15.625*res_scale}
Rsegment18 tap18 tap19 {15.625*res_scale}
Rsegment19 tap19 tap20 {15.625*res_scale}
Rsegment20 tap20 tap21 {15.625*res_scale}
Rsegment21 tap21 tap22 {15.625*res_scale}
Rsegment22 tap22 tap23 {15.625*res_scale}
Rsegment23 tap23 tap24 {15.625*res_scale}
Rsegment24 tap24 tap25 {15.625*res_scale}
Rsegment25 tap25 tap26 {15.625*res_scale}
Rsegment26 tap26 tap27 {15.625*res_scale}
Rsegment27 tap27 tap28 {15.625*res_scale}
Rsegment28 tap28 tap29 {15.625*res_scale}
Rsegment29 tap29 tap30 {15.625*res_scale}
Rsegment30 tap30 tap31 {15.625*res_scale}
Rsegment31 tap31 tap32 {15.625*res_scale}
Rsegment32 tap32 tap33 {15.625*res_scale}
Rsegment33 tap33 tap34 {15.625*res_scale}
Rsegment34 tap34 tap35 {15.625*res_scale}
Rsegment35 tap35 tap36 {15.625*res_scale}
Rsegment36 tap36 tap37 {15.625*res_scale}
Rsegment37 tap37 tap38 {15.625*res_scale}
Rsegment38 tap38 tap39 {15.625*res_scale}
Rsegment39 tap39 tap40 {15.625*res_scale}
Rsegment40 tap40 tap41 {15.625*res_scale}
Rsegment41 tap41 tap42 {15.625*res_scale}
Rsegment42 tap42 tap43 {15.625*res_scale}
Rsegment43 tap43 tap44 {15.625*res_scale}
Rsegment44 tap44 tap45 {15.625*res_scale}
Rsegment45 tap45 tap46 {15.625*res_scale}
Rsegment46 tap46 tap47 {15.625*res_scale}
Rsegment47 tap47 tap48 {15.625*res_scale}
Rsegment48 tap48 tap49 {15.625*res_scale}
Rsegment49 tap49 tap50 {15.625*res_scale}
Rsegment50 tap50 tap51 {15.625*res_scale}
Rsegment51 tap51 tap52 {15.625*res_scale}
Rsegment52 tap52 tap53 {15.625*res_scale}
Rsegment53 tap53 tap54 {15.625*res_scale}
Rsegment54 tap54 tap55 {15.625*res_scale}
Rsegment55 tap55 tap56 {15.625*res_scale}
Rsegment56 tap56 tap57 {15.625*res_scale}
Rsegment57 tap57 tap58 {15.625*res_scale}
Rsegment58 tap58 tap59 {15.625*res_scale}
Rsegment59 tap59 tap60 {15.625*res_scale}
Rsegment60 tap60 tap61 {15.625*res_scale}
Rsegment61 tap61 tap62 {15.625*res_scale}
Rsegment62 tap62 tap63 {15.625*res_scale}
Rsegment63 tap63 tap64 {15.625*res_scale}
Rsegment64 tap64 tap65 {15.625*res_scale}
Rsegment65 tap65 tap66 {15.625*res_scale}
Rsegment66 tap66 tap67 {15.625*res_scale}
Rsegment67 tap67 tap68 {15.625*res_scale}
Rsegment68 tap68 tap69 {15.625*res_scale}
Rsegment69 tap69 tap70 {15.625*res_scale}
Rsegment70 tap70 tap71 {15.625*res_scale}
Rsegment71 tap71 tap72 {15.625*res_scale}
Rsegment72 tap72 tap73 {15.625*res_scale}
Rsegment73 tap73 tap74 {15.625*res_scale}
Rsegment74 tap74 tap75 {15.625*res_scale}
Rsegment75 tap75 tap76 {15.625*res_scale}
Rsegment76 tap76 tap77 {15.625*res_scale}
Rsegment77 tap77 tap78 {15.625*res_scale}
Rsegment78 tap78 tap79 {15.625*res_scale}
Rsegment79 tap79 tap80 {15.625*res_scale}
Rsegment80 tap80 tap81 {15.625*res_scale}
Rsegment81 tap81 tap82 {15.625*res_scale}
Rsegment82 tap82 tap83 {15.625*res_scale}
Rsegment83 tap83 tap84 {15.625*res_scale}
Rsegment84 tap84 tap85 {15.625*res_scale}
Rsegment85 tap85 tap86 {15.625*res_scale}
Rsegment86 tap86 tap87 {15.625*res_scale}
Rsegment87 tap87 tap88 {15.625*res_scale}
Rsegment88 tap88 tap89 {15.625*res_scale}
Rsegment89 tap89 tap90 {15.625*res_scale}
Rsegment90 tap90 tap91 {15.625*res_scale}
Rsegment91 tap91 tap92 {15.625*res_scale}
Rsegment92 tap92 tap93 {15.625*res_scale}
Rsegment93 tap93 tap94 {15.625*res_scale}
Rsegment94 tap94 tap95 {15.625*res_scale}
Rsegment95 tap95 tap96 {15.625*res_scale}
Rsegment96 tap96 tap97 {15.625*res_scale}
Rsegment97 tap97 tap98 {15.625*res_scale}
Rsegment98 tap98 tap99 {15.625*res_scale}
Rsegment99 tap99 tap100 {15.625*res_scale}
Rsegment100 tap100 tap101 {15.625*res_scale}
Rsegment101 tap101 tap102 {15.625*res_scale}
Rsegment102 tap102 tap103 {15.625*res_scale}
Rsegment103 tap103 tap104 {15.625*res_scale}
Rsegment104 tap104 tap105 {15.625*res_scale}
Rsegment105 tap105 tap106 {15.625*res_scale}
Rsegment106 tap106 tap107 {15.625*res_scale}
Rsegment107 tap107 tap108 {15.625*res_scale}
Rsegment108 tap108 tap109 {15.625*res_scale}
Rsegment109 tap109 tap110 {15.625*res_scale}
Rsegment110 tap110 tap111 {15.625*res_scale}
Rsegment111 tap111 tap112 {15.625*res_scale}
Rsegment112 tap112 tap113 {15.625*res_scale}
Rsegment113 tap113 tap114 {15.625*res_scale}
Rsegment114 tap114 tap115 {15.625*res_scale}
Rsegment115 tap115 tap116 {15.625*res_scale}
Rsegment116 tap116 tap117 {15.625*res_scale}
Rsegment117 tap117 tap118 {15.625*res_scale}
Rsegment118 tap118 tap119 {15.625*res_scale}
Rsegment119 tap119 tap120 {15.625*res_scale}
Rsegment120 tap120 tap121 {15.625*res_scale}
Rsegment121 tap121 tap122 {15.625*res_scale}
Rsegment122 tap122 tap123 {15.625*res_scale}
Rsegment123 tap123 tap124 {15.625*res_scale}
Rsegment124 tap124 tap125 {15.625*res_scale}
Rsegment125 tap125 tap126 {15.625*res_scale}
Rsegment126 tap126 tap127 {15.625*res_scale}
Rsegment127 tap127 vtop {15.625*res_scale}
Cwire_tap1 tap1 vss {wire_cap}
Cwire_tap2 tap2 vss {wire_cap}
Cwire_tap3 tap3 vss {wire_cap}
Cwire_tap4 tap4 vss {wire_cap}
Cwire_tap5 tap5 vss {wire_cap}
Cwire_tap6 tap6 vss {wire_cap}
Cwire_tap7 tap7 vss {wire_cap}
Cwire_tap8 tap8 vss {wire_cap}
Cwire_tap9 tap9 vss {wire_cap}
Cwire_tap10 tap10 vss {wire_cap}
Cwire_tap11 tap11 vss {wire_cap}
Cwire_tap12 tap12 vss {wire_cap}
Cwire_tap13 tap13 vss {wire_cap}
Cwire_tap14 tap14 vss {wire_cap}
Cwire_tap15 tap15 vss {wire_cap}
Cwire_tap16 tap16 vss {wire_cap}
Cwire_tap17 tap17 vss {wire_cap}
Cwire_tap18 tap18 vss {wire_cap}
Cwire_tap19 tap19 vss {wire_cap}
Cwire_tap20 tap20 vss {wire_cap}
Cwire_tap21 tap21 vss {wire_cap}
Cwire_tap22 tap22 vss {wire_cap}
Cwire_tap23 tap23 vss {wire_cap}
Cwire_tap24 tap24 vss {wire_cap}
Cwire_tap25 tap25 vss {wire_cap}
Cwire_tap26 tap26 vss {wire_cap}
Cwire_tap27 tap27 vss {wire_cap}
Cwire_tap28 tap28 vss {wire_cap}
Cwire_tap29 tap29 vss {wire_cap}
Cwire_tap30 tap30 vss {wire_cap}
Cwire_tap31 tap31 vss {wire_cap}
Cwire_tap32 tap32 vss {wire_cap}
Cwire_tap33 tap33 vss {wire_cap}
Cwire_tap34 tap34 vss {wire_cap}
Cwire_tap35 tap35 vss {wire_cap}
Cwire_tap36 tap36 vss {wire_cap}
Cwire_tap37 tap37 vss {wire_cap}
Cwire_tap38 tap38 vss {wire_cap}
Cwire_tap39 tap39 vss {wire_cap}
Cwire_tap40 tap40 vss {wire_cap}
Cwire_tap41 tap41 vss {wire_cap}
Cwire_tap42 tap42 vss {wire_cap}
Cwire_tap43 tap43 vss {wire_cap}
Cwire_tap44 tap44 vss {wire_cap}
Cwire_tap45 tap45 vss {wire_cap}
Cwire_tap46 tap46 vss {wire_cap}
Cwire_tap47 tap47 vss {wire_cap}
Cwire_tap48 tap48 vss {wire_cap}
Cwire_tap49 tap49 vss {wire_cap}
Cwire_tap50 tap50 vss {wire_cap}
Cwire_tap51 tap51 vss {wire_cap}
Cwire_tap52 tap52 vss {wire_cap}
Cwire_tap53 tap53 vss {wire_cap}
Cwire_tap54 tap54 vss {wire_cap}
Cwire_tap55 tap55 vss {wire_cap}
Cwire_tap56 tap56 vss {wire_cap}
Cwire_tap57 tap57 vss {wire_cap}
Cwire_tap58 tap58 vss {wire_cap}
Cwire_tap59 tap59 vss {wire_cap}
Cwire_tap60 tap60 vss {wire_cap}
Cwire_tap61 tap61 vss {wire_cap}
Cwire_tap62 tap62 vss {wire_cap}
Cwire_tap63 tap63 vss {wire_cap}
Cwire_tap64 tap64 vss {wire_cap}
Cwire_tap65 tap65 vss {wire_cap}
Cwire_tap66 tap66 vss {wire_cap}
Cwire_tap67 tap67 vss {wire_cap}
Cwire_tap68 tap68 vss {wire_cap}
Cwire_tap69 tap69 vss {wire_cap}
Cwire_tap70 tap70 vss {wire_cap}
Cwire_tap71 tap71 vss {wire_cap}
Cwire_tap72 tap72 vss {wire_cap}
Cwire_tap73 tap73 vss {wire_cap}
Cwire_tap74 tap74 vss {wire_cap}
Cwire_tap75 tap75 vss {wire_cap}
Cwire_tap76 tap76 vss {wire_cap}
Cwire_tap77 tap77 vss {wire_cap}
Cwire_tap78 tap78 vss {wire_cap}
Cwire_tap79 tap79 vss {wire_cap}
Cwire_tap80 tap80 vss {wire_cap}
Cwire_tap81 tap81 vss {wire_cap}
Cwire_tap82 tap82 vss {wire_cap}
Cwire_tap83 tap83 vss {wire_cap}
Cwire_tap84 tap84 vss {wire_cap}
Cwire_tap85 tap85 vss {wire_cap}
Cwire_tap86 tap86 vss {wire_cap}
Cwire_tap87 tap87 vss {wire_cap}
Cwire_tap88 tap88 vss {wire_cap}
Cwire_tap89 tap89 vss {wire_cap}
Cwire_tap90 tap90 vss {wire_cap}
Cwire_tap91 tap91 vss {wire_cap}
Cwire_tap92 tap92 vss {wire_cap}
Cwire_tap93 tap93 vss {wire_cap}
Cwire_tap94 tap94 vss {wire_cap}
Cwire_tap95 tap95 vss {wire_cap}
Cwire_tap96 tap96 vss {wire_cap}
Cwire_tap97 tap97 vss {wire_cap}
Cwire_tap98 tap98 vss {wire_cap}
Cwire_tap99 tap99 vss {wire_cap}
Cwire_tap100 tap100 vss {wire_cap}
Cwire_tap101 tap101 vss {wire_cap}
Cwire_tap102 tap102 vss {wire_cap}
Cwire_tap103 tap103 vss {wire_cap}
Cwire_tap104 tap104 vss {wire_cap}
Cwire_tap105 tap105 vss {wire_cap}
Cwire_tap106 tap106 vss {wire_cap}
Cwire_tap107 tap107 vss {wire_cap}
Cwire_tap108 tap108 vss {wire_cap}
Cwire_tap109 tap109 vss {wire_cap}
Cwire_tap110 tap110 vss {wire_cap}
Cwire_tap111 tap111 vss {wire_cap}
Cwire_tap112 tap112 vss {wire_cap}
Cwire_tap113 tap113 vss {wire_cap}
Cwire_tap114 tap114 vss {wire_cap}
Cwire_tap115 tap115 vss {wire_cap}
Cwire_tap116 tap116 vss {wire_cap}
Cwire_tap117 tap117 vss {wire_cap}
Cwire_tap118 tap118 vss {wire_cap}
Cwire_tap119 tap119 vss {wire_cap}
Cwire_tap120 tap120 vss {wire_cap}
Cwire_tap121 tap121 vss {wire_cap}
Cwire_tap122 tap122 vss {wire_cap}
Cwire_tap123 tap123 vss {wire_cap}
Cwire_tap124 tap124 vss {wire_cap}
Cwire_tap125 tap125 vss {wire_cap}
Cwire_tap126 tap126 vss {wire_cap}
Cwire_tap127 tap127 vss {wire_cap}

* COMPLEMENTS
* 8 fins: code0_b drives 384 switch fins, and a slow complement would leave both halves of a level on
Ninvert0n code0_b code0 vss vss nmos_lvt l=20n nfin=8
Ninvert0p code0_b code0 vdd vdd pmos_lvt l=20n nfin=8
Ninvert1n code1_b code1 vss vss nmos_lvt l=20n nfin=8
Ninvert1p code1_b code1 vdd vdd pmos_lvt l=20n nfin=8
Ninvert2n code2_b code2 vss vss nmos_lvt l=20n nfin=8
Ninvert2p code2_b code2 vdd vdd pmos_lvt l=20n nfin=8
Ninvert3n code3_b code3 vss vss nmos_lvt l=20n nfin=8
Ninvert3p code3_b code3 vdd vdd pmos_lvt l=20n nfin=8
Ninvert4n code4_b code4 vss vss nmos_lvt l=20n nfin=8
Ninvert4p code4_b code4 vdd vdd pmos_lvt l=20n nfin=8
Ninvert5n code5_b code5 vss vss nmos_lvt l=20n nfin=8
Ninvert5p code5_b code5 vdd vdd pmos_lvt l=20n nfin=8
Ninvert6n code6_b code6 vss vss nmos_lvt l=20n nfin=8
Ninvert6p code6_b code6 vdd vdd pmos_lvt l=20n nfin=8
Cwire_code0_b code0_b vss {wire_cap}
Cwire_code1_b code1_b vss {wire_cap}
Cwire_code2_b code2_b vss {wire_cap}
Cwire_code3_b code3_b vss {wire_cap}
Cwire_code4_b code4_b vss {wire_cap}
Cwire_code5_b code5_b vss {wire_cap}
Cwire_code6_b code6_b vss {wire_cap}

* SWITCH TREE
* Every tap lies above 0.44 V at every corner, so one pmos_lvt is a full switch and no transmission gate is needed.
* A switch on the odd input conducts when its code bit is high (gate on the complement), and on the even input when it is low.

* LEVEL 0, 6 fins: 128 switches sit on the taps, so they stay small to limit the charge they kick into the string
Nswitch0_0 vfloor code0 branch0_0 vdd pmos_lvt l=20n nfin=6
Nswitch0_1 tap1 code0_b branch0_0 vdd pmos_lvt l=20n nfin=6
Nswitch0_2 tap2 code0 branch0_1 vdd pmos_lvt l=20n nfin=6
Nswitch0_3 tap3 code0_b branch0_1 vdd pmos_lvt l=20n nfin=6
Nswitch0_4 tap4 code0 branch0_2 vdd pmos_lvt l=20n nfin=6
Nswitch0_5 tap5 code0_b branch0_2 vdd pmos_lvt l=20n nfin=6
Nswitch0_6 tap6 code0 branch0_3 vdd pmos_lvt l=20n nfin=6
Nswitch0_7 tap7 code0_b branch0_3 vdd pmos_lvt l=20n nfin=6
Nswitch0_8 tap8 code0 branch0_4 vdd pmos_lvt l=20n nfin=6
Nswitch0_9 tap9 code0_b branch0_4 vdd pmos_lvt l=20n nfin=6
Nswitch0_10 tap10 code0 branch0_5 vdd pmos_lvt l=20n nfin=6
Nswitch0_11 tap11 code0_b branch0_5 vdd pmos_lvt l=20n nfin=6
Nswitch0_12 tap12 code0 branch0_6 vdd pmos_lvt l=20n nfin=6
Nswitch0_13 tap13 code0_b branch0_6 vdd pmos_lvt l=20n nfin=6
Nswitch0_14 tap14 code0 branch0_7 vdd pmos_lvt l=20n nfin=6
Nswitch0_15 tap15 code0_b branch0_7 vdd pmos_lvt l=20n nfin=6
Nswitch0_16 tap16 code0 branch0_8 vdd pmos_lvt l=20n nfin=6
Nswitch0_17 tap17 code0_b branch0_8 vdd pmos_lvt l=20n nfin=6
Nswitch0_18 tap18 code0 branch0_9 vdd pmos_lvt l=20n nfin=6
Nswitch0_19 tap19 code0_b branch0_9 vdd pmos_lvt l=20n nfin=6
Nswitch0_20 tap20 code0 branch0_10 vdd pmos_lvt l=20n nfin=6
Nswitch0_21 tap21 code0_b branch0_10 vdd pmos_lvt l=20n nfin=6
Nswitch0_22 tap22 code0 branch0_11 vdd pmos_lvt l=20n nfin=6
Nswitch0_23 tap23 code0_b branch0_11 vdd pmos_lvt l=20n nfin=6
Nswitch0_24 tap24 code0 branch0_12 vdd pmos_lvt l=20n nfin=6
Nswitch0_25 tap25 code0_b branch0_12 vdd pmos_lvt l=20n nfin=6
Nswitch0_26 tap26 code0 branch0_13 vdd pmos_lvt l=20n nfin=6
Nswitch0_27 tap27 code0_b branch0_13 vdd pmos_lvt l=20n nfin=6
Nswitch0_28 tap28 code0 branch0_14 vdd pmos_lvt l=20n nfin=6
Nswitch0_29 tap29 code0_b branch0_14 vdd pmos_lvt l=20n nfin=6
Nswitch0_30 tap30 code0 branch0_15 vdd pmos_lvt l=20n nfin=6
Nswitch0_31 tap31 code0_b branch0_15 vdd pmos_lvt l=20n nfin=6
Nswitch0_32 tap32 code0 branch0_16 vdd pmos_lvt l=20n nfin=6
Nswitch0_33 tap33 code0_b branch0_16 vdd pmos_lvt l=20n nfin=6
Nswitch0_34 tap34 code0 branch0_17 vdd pmos_lvt l=20n nfin=6
Nswitch0_35 tap35 code0_b branch0_17 vdd pmos_lvt l=20n nfin=6
Nswitch0_36 tap36 code0 branch0_18 vdd pmos_lvt l=20n nfin=6
Nswitch0_37 tap37 code0_b branch0_18 vdd pmos_lvt l=20n nfin=6
Nswitch0_38 tap38 code0 branch0_19 vdd pmos_lvt l=20n nfin=6
Nswitch0_39 tap39 code0_b branch0_19 vdd pmos_lvt l=20n nfin=6
Nswitch0_40 tap40 code0 branch0_20 vdd pmos_lvt l=20n nfin=6
Nswitch0_41 tap41 code0_b branch0_20 vdd pmos_lvt l=20n nfin=6
Nswitch0_42 tap42 code0 branch0_21 vdd pmos_lvt l=20n nfin=6
Nswitch0_43 tap43 code0_b branch0_21 vdd pmos_lvt l=20n nfin=6
Nswitch0_44 tap44 code0 branch0_22 vdd pmos_lvt l=20n nfin=6
Nswitch0_45 tap45 code0_b branch0_22 vdd pmos_lvt l=20n nfin=6
Nswitch0_46 tap46 code0 branch0_23 vdd pmos_lvt l=20n nfin=6
Nswitch0_47 tap47 code0_b branch0_23 vdd pmos_lvt l=20n nfin=6
Nswitch0_48 tap48 code0 branch0_24 vdd pmos_lvt l=20n nfin=6
Nswitch0_49 tap49 code0_b branch0_24 vdd pmos_lvt l=20n nfin=6
Nswitch0_50 tap50 code0 branch0_25 vdd pmos_lvt l=20n nfin=6
Nswitch0_51 tap51 code0_b branch0_25 vdd pmos_lvt l=20n nfin=6
Nswitch0_52 tap52 code0 branch0_26 vdd pmos_lvt l=20n nfin=6
Nswitch0_53 tap53 code0_b branch0_26 vdd pmos_lvt l=20n nfin=6
Nswitch0_54 tap54 code0 branch0_27 vdd pmos_lvt l=20n nfin=6
Nswitch0_55 tap55 code0_b branch0_27 vdd pmos_lvt l=20n nfin=6
Nswitch0_56 tap56 code0 branch0_28 vdd pmos_lvt l=20n nfin=6
Nswitch0_57 tap57 code0_b branch0_28 vdd pmos_lvt l=20n nfin=6
Nswitch0_58 tap58 code0 branch0_29 vdd pmos_lvt l=20n nfin=6
Nswitch0_59 tap59 code0_b branch0_29 vdd pmos_lvt l=20n nfin=6
Nswitch0_60 tap60 code0 branch0_30 vdd pmos_lvt l=20n nfin=6
Nswitch0_61 tap61 code0_b branch0_30 vdd pmos_lvt l=20n nfin=6
Nswitch0_62 tap62 code0 branch0_31 vdd pmos_lvt l=20n nfin=6
Nswitch0_63 tap63 code0_b branch0_31 vdd pmos_lvt l=20n nfin=6
Nswitch0_64 tap64 code0 branch0_32 vdd pmos_lvt l=20n nfin=6
Nswitch0_65 tap65 code0_b branch0_32 vdd pmos_lvt l=20n nfin=6
Nswitch0_66 tap66 code0 branch0_33 vdd pmos_lvt l=20n nfin=6
Nswitch0_67 tap67 code0_b branch0_33 vdd pmos_lvt l=20n nfin=6
Nswitch0_68 tap68 code0 branch0_34 vdd pmos_lvt l=20n nfin=6
Nswitch0_69 tap69 code0_b branch0_34 vdd pmos_lvt l=20n nfin=6
Nswitch0_70 tap70 code0 branch0_35 vdd pmos_lvt l=20n nfin=6
Nswitch0_71 tap71 code0_b branch0_35 vdd pmos_lvt l=20n nfin=6
Nswitch0_72 tap72 code0 branch0_36 vdd pmos_lvt l=20n nfin=6
Nswitch0_73 tap73 code0_b branch0_36 vdd pmos_lvt l=20n nfin=6
Nswitch0_74 tap74 code0 branch0_37 vdd pmos_lvt l=20n nfin=6
Nswitch0_75 tap75 code0_b branch0_37 vdd pmos_lvt l=20n nfin=6
Nswitch0_76 tap76 code0 branch0_38 vdd pmos_lvt l=20n nfin=6
Nswitch0_77 tap77 code0_b branch0_38 vdd pmos_lvt l=20n nfin=6
Nswitch0_78 tap78 code0 branch0_39 vdd pmos_lvt l=20n nfin=6
Nswitch0_79 tap79 code0_b branch0_39 vdd pmos_lvt l=20n nfin=6
Nswitch0_80 tap80 code0 branch0_40 vdd pmos_lvt l=20n nfin=6
Nswitch0_81 tap81 code0_b branch0_40 vdd pmos_lvt l=20n nfin=6
Nswitch0_82 tap82 code0 branch0_41 vdd pmos_lvt l=20n nfin=6
Nswitch0_83 tap83 code0_b branch0_41 vdd pmos_lvt l=20n nfin=6
Nswitch0_84 tap84 code0 branch0_42 vdd pmos_lvt l=20n nfin=6
Nswitch0_85 tap85 code0_b branch0_42 vdd pmos_lvt l=20n nfin=6
Nswitch0_86 tap86 code0 branch0_43 vdd pmos_lvt l=20n nfin=6
Nswitch0_87 tap87 code0_b branch0_43 vdd pmos_lvt l=20n nfin=6
Nswitch0_88 tap88 code0 branch0_44 vdd pmos_lvt l=20n nfin=6
Nswitch0_89 tap89 code0_b branch0_44 vdd pmos_lvt l=20n nfin=6
Nswitch0_90 tap90 code0 branch0_45 vdd pmos_lvt l=20n nfin=6
Nswitch0_91 tap91 code0_b branch0_45 vdd pmos_lvt l=20n nfin=6
Nswitch0_92 tap92 code0 branch0_46 vdd pmos_lvt l=20n nfin=6
Nswitch0_93 tap93 code0_b branch0_46 vdd pmos_lvt l=20n nfin=6
Nswitch0_94 tap94 code0 branch0_47 vdd pmos_lvt l=20n nfin=6
Nswitch0_95 tap95 code0_b branch0_47 vdd pmos_lvt l=20n nfin=6
Nswitch0_96 tap96 code0 branch0_48 vdd pmos_lvt l=20n nfin=6
Nswitch0_97 tap97 code0_b branch0_48 vdd pmos_lvt l=20n nfin=6
Nswitch0_98 tap98 code0 branch0_49 vdd pmos_lvt l=20n nfin=6
Nswitch0_99 tap99 code0_b branch0_49 vdd pmos_lvt l=20n nfin=6
Nswitch0_100 tap100 code0 branch0_50 vdd pmos_lvt l=20n nfin=6
Nswitch0_101 tap101 code0_b branch0_50 vdd pmos_lvt l=20n nfin=6
Nswitch0_102 tap102 code0 branch0_51 vdd pmos_lvt l=20n nfin=6
Nswitch0_103 tap103 code0_b branch0_51 vdd pmos_lvt l=20n nfin=6
Nswitch0_104 tap104 code0 branch0_52 vdd pmos_lvt l=20n nfin=6
Nswitch0_105 tap105 code0_b branch0_52 vdd pmos_lvt l=20n nfin=6
Nswitch0_106 tap106 code0 branch0_53 vdd pmos_lvt l=20n nfin=6
Nswitch0_107 tap107 code0_b branch0_53 vdd pmos_lvt l=20n nfin=6
Nswitch0_108 tap108 code0 branch0_54 vdd pmos_lvt l=20n nfin=6
Nswitch0_109 tap109 code0_b branch0_54 vdd pmos_lvt l=20n nfin=6
Nswitch0_110 tap110 code0 branch0_55 vdd pmos_lvt l=20n nfin=6
Nswitch0_111 tap111 code0_b branch0_55 vdd pmos_lvt l=20n nfin=6
Nswitch0_112 tap112 code0 branch0_56 vdd pmos_lvt l=20n nfin=6
Nswitch0_113 tap113 code0_b branch0_56 vdd pmos_lvt l=20n nfin=6
Nswitch0_114 tap114 code0 branch0_57 vdd pmos_lvt l=20n nfin=6
Nswitch0_115 tap115 code0_b branch0_57 vdd pmos_lvt l=20n nfin=6
Nswitch0_116 tap116 code0 branch0_58 vdd pmos_lvt l=20n nfin=6
Nswitch0_117 tap117 code0_b branch0_58 vdd pmos_lvt l=20n nfin=6
Nswitch0_118 tap118 code0 branch0_59 vdd pmos_lvt l=20n nfin=6
Nswitch0_119 tap119 code0_b branch0_59 vdd pmos_lvt l=20n nfin=6
Nswitch0_120 tap120 code0 branch0_60 vdd pmos_lvt l=20n nfin=6
Nswitch0_121 tap121 code0_b branch0_60 vdd pmos_lvt l=20n nfin=6
Nswitch0_122 tap122 code0 branch0_61 vdd pmos_lvt l=20n nfin=6
Nswitch0_123 tap123 code0_b branch0_61 vdd pmos_lvt l=20n nfin=6
Nswitch0_124 tap124 code0 branch0_62 vdd pmos_lvt l=20n nfin=6
Nswitch0_125 tap125 code0_b branch0_62 vdd pmos_lvt l=20n nfin=6
Nswitch0_126 tap126 code0 branch0_63 vdd pmos_lvt l=20n nfin=6
Nswitch0_127 tap127 code0_b branch0_63 vdd pmos_lvt l=20n nfin=6
Cwire_branch0_0 branch0_0 vss {wire_cap}
Cwire_branch0_1 branch0_1 vss {wire_cap}
Cwire_branch0_2 branch0_2 vss {wire_cap}
Cwire_branch0_3 branch0_3 vss {wire_cap}
Cwire_branch0_4 branch0_4 vss {wire_cap}
Cwire_branch0_5 branch0_5 vss {wire_cap}
Cwire_branch0_6 branch0_6 vss {wire_cap}
Cwire_branch0_7 branch0_7 vss {wire_cap}
Cwire_branch0_8 branch0_8 vss {wire_cap}
Cwire_branch0_9 branch0_9 vss {wire_cap}
Cwire_branch0_10 branch0_10 vss {wire_cap}
Cwire_branch0_11 branch0_11 vss {wire_cap}
Cwire_branch0_12 branch0_12 vss {wire_cap}
Cwire_branch0_13 branch0_13 vss {wire_cap}
Cwire_branch0_14 branch0_14 vss {wire_cap}
Cwire_branch0_15 branch0_15 vss {wire_cap}
Cwire_branch0_16 branch0_16 vss {wire_cap}
Cwire_branch0_17 branch0_17 vss {wire_cap}
Cwire_branch0_18 branch0_18 vss {wire_cap}
Cwire_branch0_19 branch0_19 vss {wire_cap}
Cwire_branch0_20 branch0_20 vss {wire_cap}
Cwire_branch0_21 branch0_21 vss {wire_cap}
Cwire_branch0_22 branch0_22 vss {wire_cap}
Cwire_branch0_23 branch0_23 vss {wire_cap}
Cwire_branch0_24 branch0_24 vss {wire_cap}
Cwire_branch0_25 branch0_25 vss {wire_cap}
Cwire_branch0_26 branch0_26 vss {wire_cap}
Cwire_branch0_27 branch0_27 vss {wire_cap}
Cwire_branch0_28 branch0_28 vss {wire_cap}
Cwire_branch0_29 branch0_29 vss {wire_cap}
Cwire_branch0_30 branch0_30 vss {wire_cap}
Cwire_branch0_31 branch0_31 vss {wire_cap}
Cwire_branch0_32 branch0_32 vss {wire_cap}
Cwire_branch0_33 branch0_33 vss {wire_cap}
Cwire_branch0_34 branch0_34 vss {wire_cap}
Cwire_branch0_35 branch0_35 vss {wire_cap}
Cwire_branch0_36 branch0_36 vss {wire_cap}
Cwire_branch0_37 branch0_37 vss {wire_cap}
Cwire_branch0_38 branch0_38 vss {wire_cap}
Cwire_branch0_39 branch0_39 vss {wire_cap}
Cwire_branch0_40 branch0_40 vss {wire_cap}
Cwire_branch0_41 branch0_41 vss {wire_cap}
Cwire_branch0_42 branch0_42 vss {wire_cap}
Cwire_branch0_43 branch0_43 vss {wire_cap}
Cwire_branch0_44 branch0_44 vss {wire_cap}
Cwire_branch0_45 branch0_45 vss {wire_cap}
Cwire_branch0_46 branch0_46 vss {wire_cap}
Cwire_branch0_47 branch0_47 vss {wire_cap}
Cwire_branch0_48 branch0_48 vss {wire_cap}
Cwire_branch0_49 branch0_49 vss {wire_cap}
Cwire_branch0_50 branch0_50 vss {wire_cap}
Cwire_branch0_51 branch0_51 vss {wire_cap}
Cwire_branch0_52 branch0_52 vss {wire_cap}
Cwire_branch0_53 branch0_53 vss {wire_cap}
Cwire_branch0_54 branch0_54 vss {wire_cap}
Cwire_branch0_55 branch0_55 vss {wire_cap}
Cwire_branch0_56 branch0_56 vss {wire_cap}
Cwire_branch0_57 branch0_57 vss {wire_cap}
Cwire_branch0_58 branch0_58 vss {wire_cap}
Cwire_branch0_59 branch0_59 vss {wire_cap}
Cwire_branch0_60 branch0_60 vss {wire_cap}
Cwire_branch0_61 branch0_61 vss {wire_cap}
Cwire_branch0_62 branch0_62 vss {wire_cap}
Cwire_branch0_63 branch0_63 vss {wire_cap}

* LEVEL 1, 10 fins
Nswitch1_0 branch0_0 code1 branch1_0 vdd pmos_lvt l=20n nfin=10
Nswitch1_1 branch0_1 code1_b branch1_0 vdd pmos_lvt l=20n nfin=10
Nswitch1_2 branch0_2 code1 branch1_1 vdd pmos_lvt l=20n nfin=10
Nswitch1_3 branch0_3 code1_b branch1_1 vdd pmos_lvt l=20n nfin=10
Nswitch1_4 branch0_4 code1 branch1_2 vdd pmos_lvt l=20n nfin=10
Nswitch1_5 branch0_5 code1_b branch1_2 vdd pmos_lvt l=20n nfin=10
Nswitch1_6 branch0_6 code1 branch1_3 vdd pmos_lvt l=20n nfin=10
Nswitch1_7 branch0_7 code1_b branch1_3 vdd pmos_lvt l=20n nfin=10
Nswitch1_8 branch0_8 code1 branch1_4 vdd pmos_lvt l=20n nfin=10
Nswitch1_9 branch0_9 code1_b branch1_4 vdd pmos_lvt l=20n nfin=10
Nswitch1_10 branch0_10 code1 branch1_5 vdd pmos_lvt l=20n nfin=10
Nswitch1_11 branch0_11 code1_b branch1_5 vdd pmos_lvt l=20n nfin=10
Nswitch1_12 branch0_12 code1 branch1_6 vdd pmos_lvt l=20n nfin=10
Nswitch1_13 branch0_13 code1_b branch1_6 vdd pmos_lvt l=20n nfin=10
Nswitch1_14 branch0_14 code1 branch1_7 vdd pmos_lvt l=20n nfin=10
Nswitch1_15 branch0_15 code1_b branch1_7 vdd pmos_lvt l=20n nfin=10
Nswitch1_16 branch0_16 code1 branch1_8 vdd pmos_lvt l=20n nfin=10
Nswitch1_17 branch0_17 code1_b branch1_8 vdd pmos_lvt l=20n nfin=10
Nswitch1_18 branch0_18 code1 branch1_9 vdd pmos_lvt l=20n nfin=10
Nswitch1_19 branch0_19 code1_b branch1_9 vdd pmos_lvt l=20n nfin=10
Nswitch1_20 branch0_20 code1 branch1_10 vdd pmos_lvt l=20n nfin=10
Nswitch1_21 branch0_21 code1_b branch1_10 vdd pmos_lvt l=20n nfin=10
Nswitch1_22 branch0_22 code1 branch1_11 vdd pmos_lvt l=20n nfin=10
Nswitch1_23 branch0_23 code1_b branch1_11 vdd pmos_lvt l=20n nfin=10
Nswitch1_24 branch0_24 code1 branch1_12 vdd pmos_lvt l=20n nfin=10
Nswitch1_25 branch0_25 code1_b branch1_12 vdd pmos_lvt l=20n nfin=10
Nswitch1_26 branch0_26 code1 branch1_13 vdd pmos_lvt l=20n nfin=10
Nswitch1_27 branch0_27 code1_b branch1_13 vdd pmos_lvt l=20n nfin=10
Nswitch1_28 branch0_28 code1 branch1_14 vdd pmos_lvt l=20n nfin=10
Nswitch1_29 branch0_29 code1_b branch1_14 vdd pmos_lvt l=20n nfin=10
Nswitch1_30 branch0_30 code1 branch1_15 vdd pmos_lvt l=20n nfin=10
Nswitch1_31 branch0_31 code1_b branch1_15 vdd pmos_lvt l=20n nfin=10
Nswitch1_32 branch0_32 code1 branch1_16 vdd pmos_lvt l=20n nfin=10
Nswitch1_33 branch0_33 code1_b branch1_16 vdd pmos_lvt l=20n nfin=10
Nswitch1_34 branch0_34 code1 branch1_17 vdd pmos_lvt l=20n nfin=10
Nswitch1_35 branch0_35 code1_b branch1_17 vdd pmos_lvt l=20n nfin=10
Nswitch1_36 branch0_36 code1 branch1_18 vdd pmos_lvt l=20n nfin=10
Nswitch1_37 branch0_37 code1_b branch1_18 vdd pmos_lvt l=20n nfin=10
Nswitch1_38 branch0_38 code1 branch1_19 vdd pmos_lvt l=20n nfin=10
Nswitch1_39 branch0_39 code1_b branch1_19 vdd pmos_lvt l=20n nfin=10
Nswitch1_40 branch0_40 code1 branch1_20 vdd pmos_lvt l=20n nfin=10
Nswitch1_41 branch0_41 code1_b branch1_20 vdd pmos_lvt l=20n nfin=10
Nswitch1_42 branch0_42 code1 branch1_21 vdd pmos_lvt l=20n nfin=10
Nswitch1_43 branch0_43 code1_b branch1_21 vdd pmos_lvt l=20n nfin=10
Nswitch1_44 branch0_44 code1 branch1_22 vdd pmos_lvt l=20n nfin=10
Nswitch1_45 branch0_45 code1_b branch1_22 vdd pmos_lvt l=20n nfin=10
Nswitch1_46 branch0_46 code1 branch1_23 vdd pmos_lvt l=20n nfin=10
Nswitch1_47 branch0_47 code1_b branch1_23 vdd pmos_lvt l=20n nfin=10
Nswitch1_48 branch0_48 code1 branch1_24 vdd pmos_lvt l=20n nfin=10
Nswitch1_49 branch0_49 code1_b branch1_24 vdd pmos_lvt l=20n nfin=10
Nswitch1_50 branch0_50 code1 branch1_25 vdd pmos_lvt l=20n nfin=10
Nswitch1_51 branch0_51 code1_b branch1_25 vdd pmos_lvt l=20n nfin=10
Nswitch1_52 branch0_52 code1 branch1_26 vdd pmos_lvt l=20n nfin=10
Nswitch1_53 branch0_53 code1_b branch1_26 vdd pmos_lvt l=20n nfin=10
Nswitch1_54 branch0_54 code1 branch1_27 vdd pmos_lvt l=20n nfin=10
Nswitch1_55 branch0_55 code1_b branch1_27 vdd pmos_lvt l=20n nfin=10
Nswitch1_56 branch0_56 code1 branch1_28 vdd pmos_lvt l=20n nfin=10
Nswitch1_57 branch0_57 code1_b branch1_28 vdd pmos_lvt l=20n nfin=10
Nswitch1_58 branch0_58 code1 branch1_29 vdd pmos_lvt l=20n nfin=10
Nswitch1_59 branch0_59 code1_b branch1_29 vdd pmos_lvt l=20n nfin=10
Nswitch1_60 branch0_60 code1 branch1_30 vdd pmos_lvt l=20n nfin=10
Nswitch1_61 branch0_61 code1_b branch1_30 vdd pmos_lvt l=20n nfin=10
Nswitch1_62 branch0_62 code1 branch1_31 vdd pmos_lvt l=20n nfin=10
Nswitch1_63 branch0_63 code1_b branch1_31 vdd pmos_lvt l=20n nfin=10
Cwire_branch1_0 branch1_0 vss {wire_cap}
Cwire_branch1_1 branch1_1 vss {wire_cap}
Cwire_branch1_2 branch1_2 vss {wire_cap}
Cwire_branch1_3 branch1_3 vss {wire_cap}
Cwire_branch1_4 branch1_4 vss {wire_cap}
Cwire_branch1_5 branch1_5 vss {wire_cap}
Cwire_branch1_6 branch1_6 vss {wire_cap}
Cwire_branch1_7 branch1_7 vss {wire_cap}
Cwire_branch1_8 branch1_8 vss {wire_cap}
Cwire_branch1_9 branch1_9 vss {wire_cap}
Cwire_branch1_10 branch1_10 vss {wire_cap}
Cwire_branch1_11 branch1_11 vss {wire_cap}
Cwire_branch1_12 branch1_12 vss {wire_cap}
Cwire_branch1_13 branch1_13 vss {wire_cap}
Cwire_branch1_14 branch1_14 vss {wire_cap}
Cwire_branch1_15 branch1_15 vss {wire_cap}
Cwire_branch1_16 branch1_16 vss {wire_cap}
Cwire_branch1_17 branch1_17 vss {wire_cap}
Cwire_branch1_18 branch1_18 vss {wire_cap}
Cwire_branch1_19 branch1_19 vss {wire_cap}
Cwire_branch1_20 branch1_20 vss {wire_cap}
Cwire_branch1_21 branch1_21 vss {wire_cap}
Cwire_branch1_22 branch1_22 vss {wire_cap}
Cwire_branch1_23 branch1_23 vss {wire_cap}
Cwire_branch1_24 branch1_24 vss {wire_cap}
Cwire_branch1_25 branch1_25 vss {wire_cap}
Cwire_branch1_26 branch1_26 vss {wire_cap}
Cwire_branch1_27 branch1_27 vss {wire_cap}
Cwire_branch1_28 branch1_28 vss {wire_cap}
Cwire_branch1_29 branch1_29 vss {wire_cap}
Cwire_branch1_30 branch1_30 vss {wire_cap}
Cwire_branch1_31 branch1_31 vss {wire_cap}

* LEVEL 2, 16 fins
Nswitch2_0 branch1_0 code2 branch2_0 vdd pmos_lvt l=20n nfin=16
Nswitch2_1 branch1_1 code2_b branch2_0 vdd pmos_lvt l=20n nfin=16
Nswitch2_2 branch1_2 code2 branch2_1 vdd pmos_lvt l=20n nfin=16
Nswitch2_3 branch1_3 code2_b branch2_1 vdd pmos_lvt l=20n nfin=16
Nswitch2_4 branch1_4 code2 branch2_2 vdd pmos_lvt l=20n nfin=16
Nswitch2_5 branch1_5 code2_b branch2_2 vdd pmos_lvt l=20n nfin=16
Nswitch2_6 branch1_6 code2 branch2_3 vdd pmos_lvt l=20n nfin=16
Nswitch2_7 branch1_7 code2_b branch2_3 vdd pmos_lvt l=20n nfin=16
Nswitch2_8 branch1_8 code2 branch2_4 vdd pmos_lvt l=20n nfin=16
Nswitch2_9 branch1_9 code2_b branch2_4 vdd pmos_lvt l=20n nfin=16
Nswitch2_10 branch1_10 code2 branch2_5 vdd pmos_lvt l=20n nfin=16
Nswitch2_11 branch1_11 code2_b branch2_5 vdd pmos_lvt l=20n nfin=16
Nswitch2_12 branch1_12 code2 branch2_6 vdd pmos_lvt l=20n nfin=16
Nswitch2_13 branch1_13 code2_b branch2_6 vdd pmos_lvt l=20n nfin=16
Nswitch2_14 branch1_14 code2 branch2_7 vdd pmos_lvt l=20n nfin=16
Nswitch2_15 branch1_15 code2_b branch2_7 vdd pmos_lvt l=20n nfin=16
Nswitch2_16 branch1_16 code2 branch2_8 vdd pmos_lvt l=20n nfin=16
Nswitch2_17 branch1_17 code2_b branch2_8 vdd pmos_lvt l=20n nfin=16
Nswitch2_18 branch1_18 code2 branch2_9 vdd pmos_lvt l=20n nfin=16
Nswitch2_19 branch1_19 code2_b branch2_9 vdd pmos_lvt l=20n nfin=16
Nswitch2_20 branch1_20 code2 branch2_10 vdd pmos_lvt l=20n nfin=16
Nswitch2_21 branch1_21 code2_b branch2_10 vdd pmos_lvt l=20n nfin=16
Nswitch2_22 branch1_22 code2 branch2_11 vdd pmos_lvt l=20n nfin=16
Nswitch2_23 branch1_23 code2_b branch2_11 vdd pmos_lvt l=20n nfin=16
Nswitch2_24 branch1_24 code2 branch2_12 vdd pmos_lvt l=20n nfin=16
Nswitch2_25 branch1_25 code2_b branch2_12 vdd pmos_lvt l=20n nfin=16
Nswitch2_26 branch1_26 code2 branch2_13 vdd pmos_lvt l=20n nfin=16
Nswitch2_27 branch1_27 code2_b branch2_13 vdd pmos_lvt l=20n nfin=16
Nswitch2_28 branch1_28 code2 branch2_14 vdd pmos_lvt l=20n nfin=16
Nswitch2_29 branch1_29 code2_b branch2_14 vdd pmos_lvt l=20n nfin=16
Nswitch2_30 branch1_30 code2 branch2_15 vdd pmos_lvt l=20n nfin=16
Nswitch2_31 branch1_31 code2_b branch2_15 vdd pmos_lvt l=20n nfin=16
Cwire_branch2_0 branch2_0 vss {wire_cap}
Cwire_branch2_1 branch2_1 vss {wire_cap}
Cwire_branch2_2 branch2_2 vss {wire_cap}
Cwire_branch2_3 branch2_3 vss {wire_cap}
Cwire_branch2_4 branch2_4 vss {wire_cap}
Cwire_branch2_5 branch2_5 vss {wire_cap}
Cwire_branch2_6 branch2_6 vss {wire_cap}
Cwire_branch2_7 branch2_7 vss {wire_cap}
Cwire_branch2_8 branch2_8 vss {wire_cap}
Cwire_branch2_9 branch2_9 vss {wire_cap}
Cwire_branch2_10 branch2_10 vss {wire_cap}
Cwire_branch2_11 branch2_11 vss {wire_cap}
Cwire_branch2_12 branch2_12 vss {wire_cap}
Cwire_branch2_13 branch2_13 vss {wire_cap}
Cwire_branch2_14 branch2_14 vss {wire_cap}
Cwire_branch2_15 branch2_15 vss {wire_cap}

* LEVEL 3, 24 fins
Nswitch3_0 branch2_0 code3 branch3_0 vdd pmos_lvt l=20n nfin=24
Nswitch3_1 branch2_1 code3_b branch3_0 vdd pmos_lvt l=20n nfin=24
Nswitch3_2 branch2_2 code3 branch3_1 vdd pmos_lvt l=20n nfin=24
Nswitch3_3 branch2_3 code3_b branch3_1 vdd pmos_lvt l=20n nfin=24
Nswitch3_4 branch2_4 code3 branch3_2 vdd pmos_lvt l=20n nfin=24
Nswitch3_5 branch2_5 code3_b branch3_2 vdd pmos_lvt l=20n nfin=24
Nswitch3_6 branch2_6 code3 branch3_3 vdd pmos_lvt l=20n nfin=24
Nswitch3_7 branch2_7 code3_b branch3_3 vdd pmos_lvt l=20n nfin=24
Nswitch3_8 branch2_8 code3 branch3_4 vdd pmos_lvt l=20n nfin=24
Nswitch3_9 branch2_9 code3_b branch3_4 vdd pmos_lvt l=20n nfin=24
Nswitch3_10 branch2_10 code3 branch3_5 vdd pmos_lvt l=20n nfin=24
Nswitch3_11 branch2_11 code3_b branch3_5 vdd pmos_lvt l=20n nfin=24
Nswitch3_12 branch2_12 code3 branch3_6 vdd pmos_lvt l=20n nfin=24
Nswitch3_13 branch2_13 code3_b branch3_6 vdd pmos_lvt l=20n nfin=24
Nswitch3_14 branch2_14 code3 branch3_7 vdd pmos_lvt l=20n nfin=24
Nswitch3_15 branch2_15 code3_b branch3_7 vdd pmos_lvt l=20n nfin=24
Cwire_branch3_0 branch3_0 vss {wire_cap}
Cwire_branch3_1 branch3_1 vss {wire_cap}
Cwire_branch3_2 branch3_2 vss {wire_cap}
Cwire_branch3_3 branch3_3 vss {wire_cap}
Cwire_branch3_4 branch3_4 vss {wire_cap}
Cwire_branch3_5 branch3_5 vss {wire_cap}
Cwire_branch3_6 branch3_6 vss {wire_cap}
Cwire_branch3_7 branch3_7 vss {wire_cap}

* LEVEL 4, 40 fins
Nswitch4_0 branch3_0 code4 branch4_0 vdd pmos_lvt l=20n nfin=40
Nswitch4_1 branch3_1 code4_b branch4_0 vdd pmos_lvt l=20n nfin=40
Nswitch4_2 branch3_2 code4 branch4_1 vdd pmos_lvt l=20n nfin=40
Nswitch4_3 branch3_3 code4_b branch4_1 vdd pmos_lvt l=20n nfin=40
Nswitch4_4 branch3_4 code4 branch4_2 vdd pmos_lvt l=20n nfin=40
Nswitch4_5 branch3_5 code4_b branch4_2 vdd pmos_lvt l=20n nfin=40
Nswitch4_6 branch3_6 code4 branch4_3 vdd pmos_lvt l=20n nfin=40
Nswitch4_7 branch3_7 code4_b branch4_3 vdd pmos_lvt l=20n nfin=40
Cwire_branch4_0 branch4_0 vss {wire_cap}
Cwire_branch4_1 branch4_1 vss {wire_cap}
Cwire_branch4_2 branch4_2 vss {wire_cap}
Cwire_branch4_3 branch4_3 vss {wire_cap}

* LEVEL 5, 64 fins: the output carries about 180 fF of weight gates, so the last levels set the settling
Nswitch5_0 branch4_0 code5 branch5_0 vdd pmos_lvt l=20n nfin=64
Nswitch5_1 branch4_1 code5_b branch5_0 vdd pmos_lvt l=20n nfin=64
Nswitch5_2 branch4_2 code5 branch5_1 vdd pmos_lvt l=20n nfin=64
Nswitch5_3 branch4_3 code5_b branch5_1 vdd pmos_lvt l=20n nfin=64
Cwire_branch5_0 branch5_0 vss {wire_cap}
Cwire_branch5_1 branch5_1 vss {wire_cap}

* LEVEL 6, 64 fins
Nswitch6_0 branch5_0 code6 vout vdd pmos_lvt l=20n nfin=64
Nswitch6_1 branch5_1 code6_b vout vdd pmos_lvt l=20n nfin=64
.ends
