.subckt dco_ring n0 n1 n2 n3 n4 n5 n6 n7 n8 cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 prop8 prop9 prop10 prop11 prop12 prop13 prop14 range0 range1 ring_en vbp vw_main vw_int vdd vss
.param cap_unit=1.65f prop_unit=0.19f

* MAIN STAGES
* Stages 0 and 4 have no interpolating gate and take in_int from their own main input.
xstage0 n8 n8 n0 vbp vw_main vw_int vdd vss nor_stage
xstage1 n0 int1 n1 vbp vw_main vw_int vdd vss nor_stage
xstage2 n1 int2 n2 vbp vw_main vw_int vdd vss nor_stage
xstage3 n2 int3 n3 vbp vw_main vw_int vdd vss nor_stage
xstage4 n3 n3 n4 vbp vw_main vw_int vdd vss nor_stage
xstage5 n4 int5 n5 vbp vw_main vw_int vdd vss nor_stage
xstage6 n5 int6 n6 vbp vw_main vw_int vdd vss nor_stage
xstage7 n6 int7 n7 vbp vw_main vw_int vdd vss nor_stage
xstage8 n7 int8 n8 vbp vw_main vw_int vdd vss nor_stage

* INTERPOLATING GATES
xinterp1 n6 int1 vbp vdd vss nor_interp
xinterp2 n7 int2 vbp vdd vss nor_interp
xinterp3 n8 int3 vbp vdd vss nor_interp
xinterp5 n1 int5 vbp vdd vss nor_interp
xinterp6 n2 int6 vbp vdd vss nor_interp
xinterp7 n3 int7 vbp vdd vss nor_interp
xinterp8 n4 int8 vbp vdd vss nor_interp

* INPUT DUMMIES
* Every node carries one interpolating gate input and one in_int gate, real or dummy. n3 and n8
* drive the in_int of the plain stages, n0 and n5 feed no interpolating gate.
Ndummy_interp0 vss n0 vss vss nmos_lvt l=40n nfin=72
Ndummy_interp5 vss n5 vss vss nmos_lvt l=40n nfin=72
Ndummy_int0 vss n0 vss vss nmos_lvt l=40n nfin=42
Ndummy_int1 vss n1 vss vss nmos_lvt l=40n nfin=42
Ndummy_int2 vss n2 vss vss nmos_lvt l=40n nfin=42
Ndummy_int4 vss n4 vss vss nmos_lvt l=40n nfin=42
Ndummy_int5 vss n5 vss vss nmos_lvt l=40n nfin=42
Ndummy_int6 vss n6 vss vss nmos_lvt l=40n nfin=42
Ndummy_int7 vss n7 vss vss nmos_lvt l=40n nfin=42

* RING WIRES
Cwire0 n0 vss {wire_cap*wire_scale}
Cwire1 n1 vss {wire_cap*wire_scale}
Cwire2 n2 vss {wire_cap*wire_scale}
Cwire3 n3 vss {wire_cap*wire_scale}
Cwire4 n4 vss {wire_cap*wire_scale}
Cwire5 n5 vss {wire_cap*wire_scale}
Cwire6 n6 vss {wire_cap*wire_scale}
Cwire7 n7 vss {wire_cap*wire_scale}
Cwire8 n8 vss {wire_cap*wire_scale}
Cwire_int1 int1 vss {wire_cap*wire_scale}
Cwire_int2 int2 vss {wire_cap*wire_scale}
Cwire_int3 int3 vss {wire_cap*wire_scale}
Cwire_int5 int5 vss {wire_cap*wire_scale}
Cwire_int6 int6 vss {wire_cap*wire_scale}
Cwire_int7 int7 vss {wire_cap*wire_scale}
Cwire_int8 int8 vss {wire_cap*wire_scale}

* BANK SELECT COMPLEMENTS
* The PMOS half of each bank gate needs the inverted bit. These inverters are static.
Ncap_p0 cap_b0 cap0 vdd vdd pmos_lvt l=20n nfin=6
Ncap_n0 cap_b0 cap0 vss vss nmos_lvt l=20n nfin=6
Cwire_cap_b0 cap_b0 vss {wire_cap*wire_scale}
Ncap_p1 cap_b1 cap1 vdd vdd pmos_lvt l=20n nfin=6
Ncap_n1 cap_b1 cap1 vss vss nmos_lvt l=20n nfin=6
Cwire_cap_b1 cap_b1 vss {wire_cap*wire_scale}
Ncap_p2 cap_b2 cap2 vdd vdd pmos_lvt l=20n nfin=6
Ncap_n2 cap_b2 cap2 vss vss nmos_lvt l=20n nfin=6
Cwire_cap_b2 cap_b2 vss {wire_cap*wire_scale}
Ncap_p3 cap_b3 cap3 vdd vdd pmos_lvt l=20n nfin=6
Ncap_n3 cap_b3 cap3 vss vss nmos_lvt l=20n nfin=6
Cwire_cap_b3 cap_b3 vss {wire_cap*wire_scale}
Ncap_p4 cap_b4 cap4 vdd vdd pmos_lvt l=20n nfin=6
Ncap_n4 cap_b4 cap4 vss vss nmos_lvt l=20n nfin=6
Cwire_cap_b4 cap_b4 vss {wire_cap*wire_scale}
Ncap_p5 cap_b5 cap5 vdd vdd pmos_lvt l=20n nfin=6
Ncap_n5 cap_b5 cap5 vss vss nmos_lvt l=20n nfin=6
Cwire_cap_b5 cap_b5 vss {wire_cap*wire_scale}
Ncap_p6 cap_b6 cap6 vdd vdd pmos_lvt l=20n nfin=6
Ncap_n6 cap_b6 cap6 vss vss nmos_lvt l=20n nfin=6
Cwire_cap_b6 cap_b6 vss {wire_cap*wire_scale}
Ncap_p7 cap_b7 cap7 vdd vdd pmos_lvt l=20n nfin=6
Ncap_n7 cap_b7 cap7 vss vss nmos_lvt l=20n nfin=6
Cwire_cap_b7 cap_b7 vss {wire_cap*wire_scale}

* CAPACITOR BANK
* A transmission gate passes the whole swing, so a selected capacitor loads the node linearly and alike
* at every corner. With an NMOS alone the capacitor dropped out above vdd - Vth, which moved with the
* corner and with the low level, and gave fine ranges from 4% to 29% over the words at ss.
* Fins double with the capacitor for an RC near 13 ps on every bit, so the binary steps stay even.
* An off capacitor is held at ground by a 3-fin NMOS. Floating bank nodes stopped ring runs with
* "Timestep too small" at ff with 4 ps steps.
Nbank0_0 n0 cap0 bank0_0 vss nmos_lvt l=20n nfin=3
Nbank_p0_0 n0 cap_b0 bank0_0 vdd pmos_lvt l=20n nfin=3
Nbank_rest0_0 bank0_0 cap_b0 vss vss nmos_lvt l=20n nfin=3
Cbank0_0 bank0_0 vss {1*cap_unit*cap_scale}
Cwire_bank0_0 bank0_0 vss {wire_cap*wire_scale}
Nbank0_1 n0 cap1 bank0_1 vss nmos_lvt l=20n nfin=3
Nbank_p0_1 n0 cap_b1 bank0_1 vdd pmos_lvt l=20n nfin=3
Nbank_rest0_1 bank0_1 cap_b1 vss vss nmos_lvt l=20n nfin=3
Cbank0_1 bank0_1 vss {2*cap_unit*cap_scale}
Cwire_bank0_1 bank0_1 vss {wire_cap*wire_scale}
Nbank0_2 n0 cap2 bank0_2 vss nmos_lvt l=20n nfin=3
Nbank_p0_2 n0 cap_b2 bank0_2 vdd pmos_lvt l=20n nfin=3
Nbank_rest0_2 bank0_2 cap_b2 vss vss nmos_lvt l=20n nfin=3
Cbank0_2 bank0_2 vss {4*cap_unit*cap_scale}
Cwire_bank0_2 bank0_2 vss {wire_cap*wire_scale}
Nbank0_3 n0 cap3 bank0_3 vss nmos_lvt l=20n nfin=6
Nbank_p0_3 n0 cap_b3 bank0_3 vdd pmos_lvt l=20n nfin=6
Nbank_rest0_3 bank0_3 cap_b3 vss vss nmos_lvt l=20n nfin=3
Cbank0_3 bank0_3 vss {8*cap_unit*cap_scale}
Cwire_bank0_3 bank0_3 vss {wire_cap*wire_scale}
Nbank0_4 n0 cap4 bank0_4 vss nmos_lvt l=20n nfin=12
Nbank_p0_4 n0 cap_b4 bank0_4 vdd pmos_lvt l=20n nfin=12
Nbank_rest0_4 bank0_4 cap_b4 vss vss nmos_lvt l=20n nfin=3
Cbank0_4 bank0_4 vss {16*cap_unit*cap_scale}
Cwire_bank0_4 bank0_4 vss {wire_cap*wire_scale}
Nbank0_5 n0 cap5 bank0_5 vss nmos_lvt l=20n nfin=24
Nbank_p0_5 n0 cap_b5 bank0_5 vdd pmos_lvt l=20n nfin=24
Nbank_rest0_5 bank0_5 cap_b5 vss vss nmos_lvt l=20n nfin=3
Cbank0_5 bank0_5 vss {32*cap_unit*cap_scale}
Cwire_bank0_5 bank0_5 vss {wire_cap*wire_scale}
Nbank0_6 n0 cap6 bank0_6 vss nmos_lvt l=20n nfin=48
Nbank_p0_6 n0 cap_b6 bank0_6 vdd pmos_lvt l=20n nfin=48
Nbank_rest0_6 bank0_6 cap_b6 vss vss nmos_lvt l=20n nfin=3
Cbank0_6 bank0_6 vss {64*cap_unit*cap_scale}
Cwire_bank0_6 bank0_6 vss {wire_cap*wire_scale}
Nbank0_7 n0 cap7 bank0_7 vss nmos_lvt l=20n nfin=96
Nbank_p0_7 n0 cap_b7 bank0_7 vdd pmos_lvt l=20n nfin=96
Nbank_rest0_7 bank0_7 cap_b7 vss vss nmos_lvt l=20n nfin=3
Cbank0_7 bank0_7 vss {128*cap_unit*cap_scale}
Cwire_bank0_7 bank0_7 vss {wire_cap*wire_scale}
Nbank1_0 n1 cap0 bank1_0 vss nmos_lvt l=20n nfin=3
Nbank_p1_0 n1 cap_b0 bank1_0 vdd pmos_lvt l=20n nfin=3
Nbank_rest1_0 bank1_0 cap_b0 vss vss nmos_lvt l=20n nfin=3
Cbank1_0 bank1_0 vss {1*cap_unit*cap_scale}
Cwire_bank1_0 bank1_0 vss {wire_cap*wire_scale}
Nbank1_1 n1 cap1 bank1_1 vss nmos_lvt l=20n nfin=3
Nbank_p1_1 n1 cap_b1 bank1_1 vdd pmos_lvt l=20n nfin=3
Nbank_rest1_1 bank1_1 cap_b1 vss vss nmos_lvt l=20n nfin=3
Cbank1_1 bank1_1 vss {2*cap_unit*cap_scale}
Cwire_bank1_1 bank1_1 vss {wire_cap*wire_scale}
Nbank1_2 n1 cap2 bank1_2 vss nmos_lvt l=20n nfin=3
Nbank_p1_2 n1 cap_b2 bank1_2 vdd pmos_lvt l=20n nfin=3
Nbank_rest1_2 bank1_2 cap_b2 vss vss nmos_lvt l=20n nfin=3
Cbank1_2 bank1_2 vss {4*cap_unit*cap_scale}
Cwire_bank1_2 bank1_2 vss {wire_cap*wire_scale}
Nbank1_3 n1 cap3 bank1_3 vss nmos_lvt l=20n nfin=6
Nbank_p1_3 n1 cap_b3 bank1_3 vdd pmos_lvt l=20n nfin=6
Nbank_rest1_3 bank1_3 cap_b3 vss vss nmos_lvt l=20n nfin=3
Cbank1_3 bank1_3 vss {8*cap_unit*cap_scale}
Cwire_bank1_3 bank1_3 vss {wire_cap*wire_scale}
Nbank1_4 n1 cap4 bank1_4 vss nmos_lvt l=20n nfin=12
Nbank_p1_4 n1 cap_b4 bank1_4 vdd pmos_lvt l=20n nfin=12
Nbank_rest1_4 bank1_4 cap_b4 vss vss nmos_lvt l=20n nfin=3
Cbank1_4 bank1_4 vss {16*cap_unit*cap_scale}
Cwire_bank1_4 bank1_4 vss {wire_cap*wire_scale}
Nbank1_5 n1 cap5 bank1_5 vss nmos_lvt l=20n nfin=24
Nbank_p1_5 n1 cap_b5 bank1_5 vdd pmos_lvt l=20n nfin=24
Nbank_rest1_5 bank1_5 cap_b5 vss vss nmos_lvt l=20n nfin=3
Cbank1_5 bank1_5 vss {32*cap_unit*cap_scale}
Cwire_bank1_5 bank1_5 vss {wire_cap*wire_scale}
Nbank1_6 n1 cap6 bank1_6 vss nmos_lvt l=20n nfin=48
Nbank_p1_6 n1 cap_b6 bank1_6 vdd pmos_lvt l=20n nfin=48
Nbank_rest1_6 bank1_6 cap_b6 vss vss nmos_lvt l=20n nfin=3
Cbank1_6 bank1_6 vss {64*cap_unit*cap_scale}
Cwire_bank1_6 bank1_6 vss {wire_cap*wire_scale}
Nbank1_7 n1 cap7 bank1_7 vss nmos_lvt l=20n nfin=96
Nbank_p1_7 n1 cap_b7 bank1_7 vdd pmos_lvt l=20n nfin=96
Nbank_rest1_7 bank1_7 cap_b7 vss vss nmos_lvt l=20n nfin=3
Cbank1_7 bank1_7 vss {128*cap_unit*cap_scale}
Cwire_bank1_7 bank1_7 vss {wire_cap*wire_scale}
Nbank2_0 n2 cap0 bank2_0 vss nmos_lvt l=20n nfin=3
Nbank_p2_0 n2 cap_b0 bank2_0 vdd pmos_lvt l=20n nfin=3
Nbank_rest2_0 bank2_0 cap_b0 vss vss nmos_lvt l=20n nfin=3
Cbank2_0 bank2_0 vss {1*cap_unit*cap_scale}
Cwire_bank2_0 bank2_0 vss {wire_cap*wire_scale}
Nbank2_1 n2 cap1 bank2_1 vss nmos_lvt l=20n nfin=3
Nbank_p2_1 n2 cap_b1 bank2_1 vdd pmos_lvt l=20n nfin=3
Nbank_rest2_1 bank2_1 cap_b1 vss vss nmos_lvt l=20n nfin=3
Cbank2_1 bank2_1 vss {2*cap_unit*cap_scale}
Cwire_bank2_1 bank2_1 vss {wire_cap*wire_scale}
Nbank2_2 n2 cap2 bank2_2 vss nmos_lvt l=20n nfin=3
Nbank_p2_2 n2 cap_b2 bank2_2 vdd pmos_lvt l=20n nfin=3
Nbank_rest2_2 bank2_2 cap_b2 vss vss nmos_lvt l=20n nfin=3
Cbank2_2 bank2_2 vss {4*cap_unit*cap_scale}
Cwire_bank2_2 bank2_2 vss {wire_cap*wire_scale}
Nbank2_3 n2 cap3 bank2_3 vss nmos_lvt l=20n nfin=6
Nbank_p2_3 n2 cap_b3 bank2_3 vdd pmos_lvt l=20n nfin=6
Nbank_rest2_3 bank2_3 cap_b3 vss vss nmos_lvt l=20n nfin=3
Cbank2_3 bank2_3 vss {8*cap_unit*cap_scale}
Cwire_bank2_3 bank2_3 vss {wire_cap*wire_scale}
Nbank2_4 n2 cap4 bank2_4 vss nmos_lvt l=20n nfin=12
Nbank_p2_4 n2 cap_b4 bank2_4 vdd pmos_lvt l=20n nfin=12
Nbank_rest2_4 bank2_4 cap_b4 vss vss nmos_lvt l=20n nfin=3
Cbank2_4 bank2_4 vss {16*cap_unit*cap_scale}
Cwire_bank2_4 bank2_4 vss {wire_cap*wire_scale}
Nbank2_5 n2 cap5 bank2_5 vss nmos_lvt l=20n nfin=24
Nbank_p2_5 n2 cap_b5 bank2_5 vdd pmos_lvt l=20n nfin=24
Nbank_rest2_5 bank2_5 cap_b5 vss vss nmos_lvt l=20n nfin=3
Cbank2_5 bank2_5 vss {32*cap_unit*cap_scale}
Cwire_bank2_5 bank2_5 vss {wire_cap*wire_scale}
Nbank2_6 n2 cap6 bank2_6 vss nmos_lvt l=20n nfin=48
Nbank_p2_6 n2 cap_b6 bank2_6 vdd pmos_lvt l=20n nfin=48
Nbank_rest2_6 bank2_6 cap_b6 vss vss nmos_lvt l=20n nfin=3
Cbank2_6 bank2_6 vss {64*cap_unit*cap_scale}
Cwire_bank2_6 bank2_6 vss {wire_cap*wire_scale}
Nbank2_7 n2 cap7 bank2_7 vss nmos_lvt l=20n nfin=96
Nbank_p2_7 n2 cap_b7 bank2_7 vdd pmos_lvt l=20n nfin=96
Nbank_rest2_7 bank2_7 cap_b7 vss vss nmos_lvt l=20n nfin=3
Cbank2_7 bank2_7 vss {128*cap_unit*cap_scale}
Cwire_bank2_7 bank2_7 vss {wire_cap*wire_scale}
Nbank3_0 n3 cap0 bank3_0 vss nmos_lvt l=20n nfin=3
Nbank_p3_0 n3 cap_b0 bank3_0 vdd pmos_lvt l=20n nfin=3
Nbank_rest3_0 bank3_0 cap_b0 vss vss nmos_lvt l=20n nfin=3
Cbank3_0 bank3_0 vss {1*cap_unit*cap_scale}
Cwire_bank3_0 bank3_0 vss {wire_cap*wire_scale}
Nbank3_1 n3 cap1 bank3_1 vss nmos_lvt l=20n nfin=3
Nbank_p3_1 n3 cap_b1 bank3_1 vdd pmos_lvt l=20n nfin=3
Nbank_rest3_1 bank3_1 cap_b1 vss vss nmos_lvt l=20n nfin=3
Cbank3_1 bank3_1 vss {2*cap_unit*cap_scale}
Cwire_bank3_1 bank3_1 vss {wire_cap*wire_scale}
Nbank3_2 n3 cap2 bank3_2 vss nmos_lvt l=20n nfin=3
Nbank_p3_2 n3 cap_b2 bank3_2 vdd pmos_lvt l=20n nfin=3
Nbank_rest3_2 bank3_2 cap_b2 vss vss nmos_lvt l=20n nfin=3
Cbank3_2 bank3_2 vss {4*cap_unit*cap_scale}
Cwire_bank3_2 bank3_2 vss {wire_cap*wire_scale}
Nbank3_3 n3 cap3 bank3_3 vss nmos_lvt l=20n nfin=6
Nbank_p3_3 n3 cap_b3 bank3_3 vdd pmos_lvt l=20n nfin=6
Nbank_rest3_3 bank3_3 cap_b3 vss vss nmos_lvt l=20n nfin=3
Cbank3_3 bank3_3 vss {8*cap_unit*cap_scale}
Cwire_bank3_3 bank3_3 vss {wire_cap*wire_scale}
Nbank3_4 n3 cap4 bank3_4 vss nmos_lvt l=20n nfin=12
Nbank_p3_4 n3 cap_b4 bank3_4 vdd pmos_lvt l=20n nfin=12
Nbank_rest3_4 bank3_4 cap_b4 vss vss nmos_lvt l=20n nfin=3
Cbank3_4 bank3_4 vss {16*cap_unit*cap_scale}
Cwire_bank3_4 bank3_4 vss {wire_cap*wire_scale}
Nbank3_5 n3 cap5 bank3_5 vss nmos_lvt l=20n nfin=24
Nbank_p3_5 n3 cap_b5 bank3_5 vdd pmos_lvt l=20n nfin=24
Nbank_rest3_5 bank3_5 cap_b5 vss vss nmos_lvt l=20n nfin=3
Cbank3_5 bank3_5 vss {32*cap_unit*cap_scale}
Cwire_bank3_5 bank3_5 vss {wire_cap*wire_scale}
Nbank3_6 n3 cap6 bank3_6 vss nmos_lvt l=20n nfin=48
Nbank_p3_6 n3 cap_b6 bank3_6 vdd pmos_lvt l=20n nfin=48
Nbank_rest3_6 bank3_6 cap_b6 vss vss nmos_lvt l=20n nfin=3
Cbank3_6 bank3_6 vss {64*cap_unit*cap_scale}
Cwire_bank3_6 bank3_6 vss {wire_cap*wire_scale}
Nbank3_7 n3 cap7 bank3_7 vss nmos_lvt l=20n nfin=96
Nbank_p3_7 n3 cap_b7 bank3_7 vdd pmos_lvt l=20n nfin=96
Nbank_rest3_7 bank3_7 cap_b7 vss vss nmos_lvt l=20n nfin=3
Cbank3_7 bank3_7 vss {128*cap_unit*cap_scale}
Cwire_bank3_7 bank3_7 vss {wire_cap*wire_scale}
Nbank4_0 n4 cap0 bank4_0 vss nmos_lvt l=20n nfin=3
Nbank_p4_0 n4 cap_b0 bank4_0 vdd pmos_lvt l=20n nfin=3
Nbank_rest4_0 bank4_0 cap_b0 vss vss nmos_lvt l=20n nfin=3
Cbank4_0 bank4_0 vss {1*cap_unit*cap_scale}
Cwire_bank4_0 bank4_0 vss {wire_cap*wire_scale}
Nbank4_1 n4 cap1 bank4_1 vss nmos_lvt l=20n nfin=3
Nbank_p4_1 n4 cap_b1 bank4_1 vdd pmos_lvt l=20n nfin=3
Nbank_rest4_1 bank4_1 cap_b1 vss vss nmos_lvt l=20n nfin=3
Cbank4_1 bank4_1 vss {2*cap_unit*cap_scale}
Cwire_bank4_1 bank4_1 vss {wire_cap*wire_scale}
Nbank4_2 n4 cap2 bank4_2 vss nmos_lvt l=20n nfin=3
Nbank_p4_2 n4 cap_b2 bank4_2 vdd pmos_lvt l=20n nfin=3
Nbank_rest4_2 bank4_2 cap_b2 vss vss nmos_lvt l=20n nfin=3
Cbank4_2 bank4_2 vss {4*cap_unit*cap_scale}
Cwire_bank4_2 bank4_2 vss {wire_cap*wire_scale}
Nbank4_3 n4 cap3 bank4_3 vss nmos_lvt l=20n nfin=6
Nbank_p4_3 n4 cap_b3 bank4_3 vdd pmos_lvt l=20n nfin=6
Nbank_rest4_3 bank4_3 cap_b3 vss vss nmos_lvt l=20n nfin=3
Cbank4_3 bank4_3 vss {8*cap_unit*cap_scale}
Cwire_bank4_3 bank4_3 vss {wire_cap*wire_scale}
Nbank4_4 n4 cap4 bank4_4 vss nmos_lvt l=20n nfin=12
Nbank_p4_4 n4 cap_b4 bank4_4 vdd pmos_lvt l=20n nfin=12
Nbank_rest4_4 bank4_4 cap_b4 vss vss nmos_lvt l=20n nfin=3
Cbank4_4 bank4_4 vss {16*cap_unit*cap_scale}
Cwire_bank4_4 bank4_4 vss {wire_cap*wire_scale}
Nbank4_5 n4 cap5 bank4_5 vss nmos_lvt l=20n nfin=24
Nbank_p4_5 n4 cap_b5 bank4_5 vdd pmos_lvt l=20n nfin=24
Nbank_rest4_5 bank4_5 cap_b5 vss vss nmos_lvt l=20n nfin=3
Cbank4_5 bank4_5 vss {32*cap_unit*cap_scale}
Cwire_bank4_5 bank4_5 vss {wire_cap*wire_scale}
Nbank4_6 n4 cap6 bank4_6 vss nmos_lvt l=20n nfin=48
Nbank_p4_6 n4 cap_b6 bank4_6 vdd pmos_lvt l=20n nfin=48
Nbank_rest4_6 bank4_6 cap_b6 vss vss nmos_lvt l=20n nfin=3
Cbank4_6 bank4_6 vss {64*cap_unit*cap_scale}
Cwire_bank4_6 bank4_6 vss {wire_cap*wire_scale}
Nbank4_7 n4 cap7 bank4_7 vss nmos_lvt l=20n nfin=96
Nbank_p4_7 n4 cap_b7 bank4_7 vdd pmos_lvt l=20n nfin=96
Nbank_rest4_7 bank4_7 cap_b7 vss vss nmos_lvt l=20n nfin=3
Cbank4_7 bank4_7 vss {128*cap_unit*cap_scale}
Cwire_bank4_7 bank4_7 vss {wire_cap*wire_scale}
Nbank5_0 n5 cap0 bank5_0 vss nmos_lvt l=20n nfin=3
Nbank_p5_0 n5 cap_b0 bank5_0 vdd pmos_lvt l=20n nfin=3
Nbank_rest5_0 bank5_0 cap_b0 vss vss nmos_lvt l=20n nfin=3
Cbank5_0 bank5_0 vss {1*cap_unit*cap_scale}
Cwire_bank5_0 bank5_0 vss {wire_cap*wire_scale}
Nbank5_1 n5 cap1 bank5_1 vss nmos_lvt l=20n nfin=3
Nbank_p5_1 n5 cap_b1 bank5_1 vdd pmos_lvt l=20n nfin=3
Nbank_rest5_1 bank5_1 cap_b1 vss vss nmos_lvt l=20n nfin=3
Cbank5_1 bank5_1 vss {2*cap_unit*cap_scale}
Cwire_bank5_1 bank5_1 vss {wire_cap*wire_scale}
Nbank5_2 n5 cap2 bank5_2 vss nmos_lvt l=20n nfin=3
Nbank_p5_2 n5 cap_b2 bank5_2 vdd pmos_lvt l=20n nfin=3
Nbank_rest5_2 bank5_2 cap_b2 vss vss nmos_lvt l=20n nfin=3
Cbank5_2 bank5_2 vss {4*cap_unit*cap_scale}
Cwire_bank5_2 bank5_2 vss {wire_cap*wire_scale}
Nbank5_3 n5 cap3 bank5_3 vss nmos_lvt l=20n nfin=6
Nbank_p5_3 n5 cap_b3 bank5_3 vdd pmos_lvt l=20n nfin=6
Nbank_rest5_3 bank5_3 cap_b3 vss vss nmos_lvt l=20n nfin=3
Cbank5_3 bank5_3 vss {8*cap_unit*cap_scale}
Cwire_bank5_3 bank5_3 vss {wire_cap*wire_scale}
Nbank5_4 n5 cap4 bank5_4 vss nmos_lvt l=20n nfin=12
Nbank_p5_4 n5 cap_b4 bank5_4 vdd pmos_lvt l=20n nfin=12
Nbank_rest5_4 bank5_4 cap_b4 vss vss nmos_lvt l=20n nfin=3
Cbank5_4 bank5_4 vss {16*cap_unit*cap_scale}
Cwire_bank5_4 bank5_4 vss {wire_cap*wire_scale}
Nbank5_5 n5 cap5 bank5_5 vss nmos_lvt l=20n nfin=24
Nbank_p5_5 n5 cap_b5 bank5_5 vdd pmos_lvt l=20n nfin=24
Nbank_rest5_5 bank5_5 cap_b5 vss vss nmos_lvt l=20n nfin=3
Cbank5_5 bank5_5 vss {32*cap_unit*cap_scale}
Cwire_bank5_5 bank5_5 vss {wire_cap*wire_scale}
Nbank5_6 n5 cap6 bank5_6 vss nmos_lvt l=20n nfin=48
Nbank_p5_6 n5 cap_b6 bank5_6 vdd pmos_lvt l=20n nfin=48
Nbank_rest5_6 bank5_6 cap_b6 vss vss nmos_lvt l=20n nfin=3
Cbank5_6 bank5_6 vss {64*cap_unit*cap_scale}
Cwire_bank5_6 bank5_6 vss {wire_cap*wire_scale}
Nbank5_7 n5 cap7 bank5_7 vss nmos_lvt l=20n nfin=96
Nbank_p5_7 n5 cap_b7 bank5_7 vdd pmos_lvt l=20n nfin=96
Nbank_rest5_7 bank5_7 cap_b7 vss vss nmos_lvt l=20n nfin=3
Cbank5_7 bank5_7 vss {128*cap_unit*cap_scale}
Cwire_bank5_7 bank5_7 vss {wire_cap*wire_scale}
Nbank6_0 n6 cap0 bank6_0 vss nmos_lvt l=20n nfin=3
Nbank_p6_0 n6 cap_b0 bank6_0 vdd pmos_lvt l=20n nfin=3
Nbank_rest6_0 bank6_0 cap_b0 vss vss nmos_lvt l=20n nfin=3
Cbank6_0 bank6_0 vss {1*cap_unit*cap_scale}
Cwire_bank6_0 bank6_0 vss {wire_cap*wire_scale}
Nbank6_1 n6 cap1 bank6_1 vss nmos_lvt l=20n nfin=3
Nbank_p6_1 n6 cap_b1 bank6_1 vdd pmos_lvt l=20n nfin=3
Nbank_rest6_1 bank6_1 cap_b1 vss vss nmos_lvt l=20n nfin=3
Cbank6_1 bank6_1 vss {2*cap_unit*cap_scale}
Cwire_bank6_1 bank6_1 vss {wire_cap*wire_scale}
Nbank6_2 n6 cap2 bank6_2 vss nmos_lvt l=20n nfin=3
Nbank_p6_2 n6 cap_b2 bank6_2 vdd pmos_lvt l=20n nfin=3
Nbank_rest6_2 bank6_2 cap_b2 vss vss nmos_lvt l=20n nfin=3
Cbank6_2 bank6_2 vss {4*cap_unit*cap_scale}
Cwire_bank6_2 bank6_2 vss {wire_cap*wire_scale}
Nbank6_3 n6 cap3 bank6_3 vss nmos_lvt l=20n nfin=6
Nbank_p6_3 n6 cap_b3 bank6_3 vdd pmos_lvt l=20n nfin=6
Nbank_rest6_3 bank6_3 cap_b3 vss vss nmos_lvt l=20n nfin=3
Cbank6_3 bank6_3 vss {8*cap_unit*cap_scale}
Cwire_bank6_3 bank6_3 vss {wire_cap*wire_scale}
Nbank6_4 n6 cap4 bank6_4 vss nmos_lvt l=20n nfin=12
Nbank_p6_4 n6 cap_b4 bank6_4 vdd pmos_lvt l=20n nfin=12
Nbank_rest6_4 bank6_4 cap_b4 vss vss nmos_lvt l=20n nfin=3
Cbank6_4 bank6_4 vss {16*cap_unit*cap_scale}
Cwire_bank6_4 bank6_4 vss {wire_cap*wire_scale}
Nbank6_5 n6 cap5 bank6_5 vss nmos_lvt l=20n nfin=24
Nbank_p6_5 n6 cap_b5 bank6_5 vdd pmos_lvt l=20n nfin=24
Nbank_rest6_5 bank6_5 cap_b5 vss vss nmos_lvt l=20n nfin=3
Cbank6_5 bank6_5 vss {32*cap_unit*cap_scale}
Cwire_bank6_5 bank6_5 vss {wire_cap*wire_scale}
Nbank6_6 n6 cap6 bank6_6 vss nmos_lvt l=20n nfin=48
Nbank_p6_6 n6 cap_b6 bank6_6 vdd pmos_lvt l=20n nfin=48
Nbank_rest6_6 bank6_6 cap_b6 vss vss nmos_lvt l=20n nfin=3
Cbank6_6 bank6_6 vss {64*cap_unit*cap_scale}
Cwire_bank6_6 bank6_6 vss {wire_cap*wire_scale}
Nbank6_7 n6 cap7 bank6_7 vss nmos_lvt l=20n nfin=96
Nbank_p6_7 n6 cap_b7 bank6_7 vdd pmos_lvt l=20n nfin=96
Nbank_rest6_7 bank6_7 cap_b7 vss vss nmos_lvt l=20n nfin=3
Cbank6_7 bank6_7 vss {128*cap_unit*cap_scale}
Cwire_bank6_7 bank6_7 vss {wire_cap*wire_scale}
Nbank7_0 n7 cap0 bank7_0 vss nmos_lvt l=20n nfin=3
Nbank_p7_0 n7 cap_b0 bank7_0 vdd pmos_lvt l=20n nfin=3
Nbank_rest7_0 bank7_0 cap_b0 vss vss nmos_lvt l=20n nfin=3
Cbank7_0 bank7_0 vss {1*cap_unit*cap_scale}
Cwire_bank7_0 bank7_0 vss {wire_cap*wire_scale}
Nbank7_1 n7 cap1 bank7_1 vss nmos_lvt l=20n nfin=3
Nbank_p7_1 n7 cap_b1 bank7_1 vdd pmos_lvt l=20n nfin=3
Nbank_rest7_1 bank7_1 cap_b1 vss vss nmos_lvt l=20n nfin=3
Cbank7_1 bank7_1 vss {2*cap_unit*cap_scale}
Cwire_bank7_1 bank7_1 vss {wire_cap*wire_scale}
Nbank7_2 n7 cap2 bank7_2 vss nmos_lvt l=20n nfin=3
Nbank_p7_2 n7 cap_b2 bank7_2 vdd pmos_lvt l=20n nfin=3
Nbank_rest7_2 bank7_2 cap_b2 vss vss nmos_lvt l=20n nfin=3
Cbank7_2 bank7_2 vss {4*cap_unit*cap_scale}
Cwire_bank7_2 bank7_2 vss {wire_cap*wire_scale}
Nbank7_3 n7 cap3 bank7_3 vss nmos_lvt l=20n nfin=6
Nbank_p7_3 n7 cap_b3 bank7_3 vdd pmos_lvt l=20n nfin=6
Nbank_rest7_3 bank7_3 cap_b3 vss vss nmos_lvt l=20n nfin=3
Cbank7_3 bank7_3 vss {8*cap_unit*cap_scale}
Cwire_bank7_3 bank7_3 vss {wire_cap*wire_scale}
Nbank7_4 n7 cap4 bank7_4 vss nmos_lvt l=20n nfin=12
Nbank_p7_4 n7 cap_b4 bank7_4 vdd pmos_lvt l=20n nfin=12
Nbank_rest7_4 bank7_4 cap_b4 vss vss nmos_lvt l=20n nfin=3
Cbank7_4 bank7_4 vss {16*cap_unit*cap_scale}
Cwire_bank7_4 bank7_4 vss {wire_cap*wire_scale}
Nbank7_5 n7 cap5 bank7_5 vss nmos_lvt l=20n nfin=24
Nbank_p7_5 n7 cap_b5 bank7_5 vdd pmos_lvt l=20n nfin=24
Nbank_rest7_5 bank7_5 cap_b5 vss vss nmos_lvt l=20n nfin=3
Cbank7_5 bank7_5 vss {32*cap_unit*cap_scale}
Cwire_bank7_5 bank7_5 vss {wire_cap*wire_scale}
Nbank7_6 n7 cap6 bank7_6 vss nmos_lvt l=20n nfin=48
Nbank_p7_6 n7 cap_b6 bank7_6 vdd pmos_lvt l=20n nfin=48
Nbank_rest7_6 bank7_6 cap_b6 vss vss nmos_lvt l=20n nfin=3
Cbank7_6 bank7_6 vss {64*cap_unit*cap_scale}
Cwire_bank7_6 bank7_6 vss {wire_cap*wire_scale}
Nbank7_7 n7 cap7 bank7_7 vss nmos_lvt l=20n nfin=96
Nbank_p7_7 n7 cap_b7 bank7_7 vdd pmos_lvt l=20n nfin=96
Nbank_rest7_7 bank7_7 cap_b7 vss vss nmos_lvt l=20n nfin=3
Cbank7_7 bank7_7 vss {128*cap_unit*cap_scale}
Cwire_bank7_7 bank7_7 vss {wire_cap*wire_scale}
Nbank8_0 n8 cap0 bank8_0 vss nmos_lvt l=20n nfin=3
Nbank_p8_0 n8 cap_b0 bank8_0 vdd pmos_lvt l=20n nfin=3
Nbank_rest8_0 bank8_0 cap_b0 vss vss nmos_lvt l=20n nfin=3
Cbank8_0 bank8_0 vss {1*cap_unit*cap_scale}
Cwire_bank8_0 bank8_0 vss {wire_cap*wire_scale}
Nbank8_1 n8 cap1 bank8_1 vss nmos_lvt l=20n nfin=3
Nbank_p8_1 n8 cap_b1 bank8_1 vdd pmos_lvt l=20n nfin=3
Nbank_rest8_1 bank8_1 cap_b1 vss vss nmos_lvt l=20n nfin=3
Cbank8_1 bank8_1 vss {2*cap_unit*cap_scale}
Cwire_bank8_1 bank8_1 vss {wire_cap*wire_scale}
Nbank8_2 n8 cap2 bank8_2 vss nmos_lvt l=20n nfin=3
Nbank_p8_2 n8 cap_b2 bank8_2 vdd pmos_lvt l=20n nfin=3
Nbank_rest8_2 bank8_2 cap_b2 vss vss nmos_lvt l=20n nfin=3
Cbank8_2 bank8_2 vss {4*cap_unit*cap_scale}
Cwire_bank8_2 bank8_2 vss {wire_cap*wire_scale}
Nbank8_3 n8 cap3 bank8_3 vss nmos_lvt l=20n nfin=6
Nbank_p8_3 n8 cap_b3 bank8_3 vdd pmos_lvt l=20n nfin=6
Nbank_rest8_3 bank8_3 cap_b3 vss vss nmos_lvt l=20n nfin=3
Cbank8_3 bank8_3 vss {8*cap_unit*cap_scale}
Cwire_bank8_3 bank8_3 vss {wire_cap*wire_scale}
Nbank8_4 n8 cap4 bank8_4 vss nmos_lvt l=20n nfin=12
Nbank_p8_4 n8 cap_b4 bank8_4 vdd pmos_lvt l=20n nfin=12
Nbank_rest8_4 bank8_4 cap_b4 vss vss nmos_lvt l=20n nfin=3
Cbank8_4 bank8_4 vss {16*cap_unit*cap_scale}
Cwire_bank8_4 bank8_4 vss {wire_cap*wire_scale}
Nbank8_5 n8 cap5 bank8_5 vss nmos_lvt l=20n nfin=24
Nbank_p8_5 n8 cap_b5 bank8_5 vdd pmos_lvt l=20n nfin=24
Nbank_rest8_5 bank8_5 cap_b5 vss vss nmos_lvt l=20n nfin=3
Cbank8_5 bank8_5 vss {32*cap_unit*cap_scale}
Cwire_bank8_5 bank8_5 vss {wire_cap*wire_scale}
Nbank8_6 n8 cap6 bank8_6 vss nmos_lvt l=20n nfin=48
Nbank_p8_6 n8 cap_b6 bank8_6 vdd pmos_lvt l=20n nfin=48
Nbank_rest8_6 bank8_6 cap_b6 vss vss nmos_lvt l=20n nfin=3
Cbank8_6 bank8_6 vss {64*cap_unit*cap_scale}
Cwire_bank8_6 bank8_6 vss {wire_cap*wire_scale}
Nbank8_7 n8 cap7 bank8_7 vss nmos_lvt l=20n nfin=96
Nbank_p8_7 n8 cap_b7 bank8_7 vdd pmos_lvt l=20n nfin=96
Nbank_rest8_7 bank8_7 cap_b7 vss vss nmos_lvt l=20n nfin=3
Cbank8_7 bank8_7 vss {128*cap_unit*cap_scale}
Cwire_bank8_7 bank8_7 vss {wire_cap*wire_scale}

* PROPORTIONAL LOADS
* Units go round the ring in the order 0 5 1 6 2 7 3 8 4, so a thermometer code spreads them.
* Behind each switch one unit is always present, range0 adds two and range1 six more, for 1, 3 or 9.
* Nodes 3, 4 and 8 get a dummy load with its switch off, which gives every node two.
Nprop0 n0 prop0 prop_load0 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop0 prop_load0 vss {prop_unit*cap_scale}
Nrange0_0 prop_load0 range0 range0_load0 vss nmos_lvt l=20n nfin=1
Crange0_0 range0_load0 vss {2*prop_unit*cap_scale}
Nrange1_0 prop_load0 range1 range1_load0 vss nmos_lvt l=20n nfin=2
Crange1_0 range1_load0 vss {6*prop_unit*cap_scale}
Cwire_prop0 prop_load0 vss {wire_cap*wire_scale}
Cwire_range0_0 range0_load0 vss {wire_cap*wire_scale}
Cwire_range1_0 range1_load0 vss {wire_cap*wire_scale}
Nprop9 n0 prop9 prop_load9 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop9 prop_load9 vss {prop_unit*cap_scale}
Nrange0_9 prop_load9 range0 range0_load9 vss nmos_lvt l=20n nfin=1
Crange0_9 range0_load9 vss {2*prop_unit*cap_scale}
Nrange1_9 prop_load9 range1 range1_load9 vss nmos_lvt l=20n nfin=2
Crange1_9 range1_load9 vss {6*prop_unit*cap_scale}
Cwire_prop9 prop_load9 vss {wire_cap*wire_scale}
Cwire_range0_9 range0_load9 vss {wire_cap*wire_scale}
Cwire_range1_9 range1_load9 vss {wire_cap*wire_scale}
Nprop2 n1 prop2 prop_load2 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop2 prop_load2 vss {prop_unit*cap_scale}
Nrange0_2 prop_load2 range0 range0_load2 vss nmos_lvt l=20n nfin=1
Crange0_2 range0_load2 vss {2*prop_unit*cap_scale}
Nrange1_2 prop_load2 range1 range1_load2 vss nmos_lvt l=20n nfin=2
Crange1_2 range1_load2 vss {6*prop_unit*cap_scale}
Cwire_prop2 prop_load2 vss {wire_cap*wire_scale}
Cwire_range0_2 range0_load2 vss {wire_cap*wire_scale}
Cwire_range1_2 range1_load2 vss {wire_cap*wire_scale}
Nprop11 n1 prop11 prop_load11 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop11 prop_load11 vss {prop_unit*cap_scale}
Nrange0_11 prop_load11 range0 range0_load11 vss nmos_lvt l=20n nfin=1
Crange0_11 range0_load11 vss {2*prop_unit*cap_scale}
Nrange1_11 prop_load11 range1 range1_load11 vss nmos_lvt l=20n nfin=2
Crange1_11 range1_load11 vss {6*prop_unit*cap_scale}
Cwire_prop11 prop_load11 vss {wire_cap*wire_scale}
Cwire_range0_11 range0_load11 vss {wire_cap*wire_scale}
Cwire_range1_11 range1_load11 vss {wire_cap*wire_scale}
Nprop4 n2 prop4 prop_load4 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop4 prop_load4 vss {prop_unit*cap_scale}
Nrange0_4 prop_load4 range0 range0_load4 vss nmos_lvt l=20n nfin=1
Crange0_4 range0_load4 vss {2*prop_unit*cap_scale}
Nrange1_4 prop_load4 range1 range1_load4 vss nmos_lvt l=20n nfin=2
Crange1_4 range1_load4 vss {6*prop_unit*cap_scale}
Cwire_prop4 prop_load4 vss {wire_cap*wire_scale}
Cwire_range0_4 range0_load4 vss {wire_cap*wire_scale}
Cwire_range1_4 range1_load4 vss {wire_cap*wire_scale}
Nprop13 n2 prop13 prop_load13 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop13 prop_load13 vss {prop_unit*cap_scale}
Nrange0_13 prop_load13 range0 range0_load13 vss nmos_lvt l=20n nfin=1
Crange0_13 range0_load13 vss {2*prop_unit*cap_scale}
Nrange1_13 prop_load13 range1 range1_load13 vss nmos_lvt l=20n nfin=2
Crange1_13 range1_load13 vss {6*prop_unit*cap_scale}
Cwire_prop13 prop_load13 vss {wire_cap*wire_scale}
Cwire_range0_13 range0_load13 vss {wire_cap*wire_scale}
Cwire_range1_13 range1_load13 vss {wire_cap*wire_scale}
Nprop6 n3 prop6 prop_load6 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop6 prop_load6 vss {prop_unit*cap_scale}
Nrange0_6 prop_load6 range0 range0_load6 vss nmos_lvt l=20n nfin=1
Crange0_6 range0_load6 vss {2*prop_unit*cap_scale}
Nrange1_6 prop_load6 range1 range1_load6 vss nmos_lvt l=20n nfin=2
Crange1_6 range1_load6 vss {6*prop_unit*cap_scale}
Cwire_prop6 prop_load6 vss {wire_cap*wire_scale}
Cwire_range0_6 range0_load6 vss {wire_cap*wire_scale}
Cwire_range1_6 range1_load6 vss {wire_cap*wire_scale}
Nprop_dummy3 n3 vss prop_load_dummy3 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop_dummy3 prop_load_dummy3 vss {prop_unit*cap_scale}
Nrange0__dummy3 prop_load_dummy3 range0 range0_load_dummy3 vss nmos_lvt l=20n nfin=1
Crange0__dummy3 range0_load_dummy3 vss {2*prop_unit*cap_scale}
Nrange1__dummy3 prop_load_dummy3 range1 range1_load_dummy3 vss nmos_lvt l=20n nfin=2
Crange1__dummy3 range1_load_dummy3 vss {6*prop_unit*cap_scale}
Cwire_prop_dummy3 prop_load_dummy3 vss {wire_cap*wire_scale}
Cwire_range0__dummy3 range0_load_dummy3 vss {wire_cap*wire_scale}
Cwire_range1__dummy3 range1_load_dummy3 vss {wire_cap*wire_scale}
Nprop8 n4 prop8 prop_load8 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop8 prop_load8 vss {prop_unit*cap_scale}
Nrange0_8 prop_load8 range0 range0_load8 vss nmos_lvt l=20n nfin=1
Crange0_8 range0_load8 vss {2*prop_unit*cap_scale}
Nrange1_8 prop_load8 range1 range1_load8 vss nmos_lvt l=20n nfin=2
Crange1_8 range1_load8 vss {6*prop_unit*cap_scale}
Cwire_prop8 prop_load8 vss {wire_cap*wire_scale}
Cwire_range0_8 range0_load8 vss {wire_cap*wire_scale}
Cwire_range1_8 range1_load8 vss {wire_cap*wire_scale}
Nprop_dummy4 n4 vss prop_load_dummy4 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop_dummy4 prop_load_dummy4 vss {prop_unit*cap_scale}
Nrange0__dummy4 prop_load_dummy4 range0 range0_load_dummy4 vss nmos_lvt l=20n nfin=1
Crange0__dummy4 range0_load_dummy4 vss {2*prop_unit*cap_scale}
Nrange1__dummy4 prop_load_dummy4 range1 range1_load_dummy4 vss nmos_lvt l=20n nfin=2
Crange1__dummy4 range1_load_dummy4 vss {6*prop_unit*cap_scale}
Cwire_prop_dummy4 prop_load_dummy4 vss {wire_cap*wire_scale}
Cwire_range0__dummy4 range0_load_dummy4 vss {wire_cap*wire_scale}
Cwire_range1__dummy4 range1_load_dummy4 vss {wire_cap*wire_scale}
Nprop1 n5 prop1 prop_load1 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop1 prop_load1 vss {prop_unit*cap_scale}
Nrange0_1 prop_load1 range0 range0_load1 vss nmos_lvt l=20n nfin=1
Crange0_1 range0_load1 vss {2*prop_unit*cap_scale}
Nrange1_1 prop_load1 range1 range1_load1 vss nmos_lvt l=20n nfin=2
Crange1_1 range1_load1 vss {6*prop_unit*cap_scale}
Cwire_prop1 prop_load1 vss {wire_cap*wire_scale}
Cwire_range0_1 range0_load1 vss {wire_cap*wire_scale}
Cwire_range1_1 range1_load1 vss {wire_cap*wire_scale}
Nprop10 n5 prop10 prop_load10 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop10 prop_load10 vss {prop_unit*cap_scale}
Nrange0_10 prop_load10 range0 range0_load10 vss nmos_lvt l=20n nfin=1
Crange0_10 range0_load10 vss {2*prop_unit*cap_scale}
Nrange1_10 prop_load10 range1 range1_load10 vss nmos_lvt l=20n nfin=2
Crange1_10 range1_load10 vss {6*prop_unit*cap_scale}
Cwire_prop10 prop_load10 vss {wire_cap*wire_scale}
Cwire_range0_10 range0_load10 vss {wire_cap*wire_scale}
Cwire_range1_10 range1_load10 vss {wire_cap*wire_scale}
Nprop3 n6 prop3 prop_load3 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop3 prop_load3 vss {prop_unit*cap_scale}
Nrange0_3 prop_load3 range0 range0_load3 vss nmos_lvt l=20n nfin=1
Crange0_3 range0_load3 vss {2*prop_unit*cap_scale}
Nrange1_3 prop_load3 range1 range1_load3 vss nmos_lvt l=20n nfin=2
Crange1_3 range1_load3 vss {6*prop_unit*cap_scale}
Cwire_prop3 prop_load3 vss {wire_cap*wire_scale}
Cwire_range0_3 range0_load3 vss {wire_cap*wire_scale}
Cwire_range1_3 range1_load3 vss {wire_cap*wire_scale}
Nprop12 n6 prop12 prop_load12 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop12 prop_load12 vss {prop_unit*cap_scale}
Nrange0_12 prop_load12 range0 range0_load12 vss nmos_lvt l=20n nfin=1
Crange0_12 range0_load12 vss {2*prop_unit*cap_scale}
Nrange1_12 prop_load12 range1 range1_load12 vss nmos_lvt l=20n nfin=2
Crange1_12 range1_load12 vss {6*prop_unit*cap_scale}
Cwire_prop12 prop_load12 vss {wire_cap*wire_scale}
Cwire_range0_12 range0_load12 vss {wire_cap*wire_scale}
Cwire_range1_12 range1_load12 vss {wire_cap*wire_scale}
Nprop5 n7 prop5 prop_load5 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop5 prop_load5 vss {prop_unit*cap_scale}
Nrange0_5 prop_load5 range0 range0_load5 vss nmos_lvt l=20n nfin=1
Crange0_5 range0_load5 vss {2*prop_unit*cap_scale}
Nrange1_5 prop_load5 range1 range1_load5 vss nmos_lvt l=20n nfin=2
Crange1_5 range1_load5 vss {6*prop_unit*cap_scale}
Cwire_prop5 prop_load5 vss {wire_cap*wire_scale}
Cwire_range0_5 range0_load5 vss {wire_cap*wire_scale}
Cwire_range1_5 range1_load5 vss {wire_cap*wire_scale}
Nprop14 n7 prop14 prop_load14 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop14 prop_load14 vss {prop_unit*cap_scale}
Nrange0_14 prop_load14 range0 range0_load14 vss nmos_lvt l=20n nfin=1
Crange0_14 range0_load14 vss {2*prop_unit*cap_scale}
Nrange1_14 prop_load14 range1 range1_load14 vss nmos_lvt l=20n nfin=2
Crange1_14 range1_load14 vss {6*prop_unit*cap_scale}
Cwire_prop14 prop_load14 vss {wire_cap*wire_scale}
Cwire_range0_14 range0_load14 vss {wire_cap*wire_scale}
Cwire_range1_14 range1_load14 vss {wire_cap*wire_scale}
Nprop7 n8 prop7 prop_load7 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop7 prop_load7 vss {prop_unit*cap_scale}
Nrange0_7 prop_load7 range0 range0_load7 vss nmos_lvt l=20n nfin=1
Crange0_7 range0_load7 vss {2*prop_unit*cap_scale}
Nrange1_7 prop_load7 range1 range1_load7 vss nmos_lvt l=20n nfin=2
Crange1_7 range1_load7 vss {6*prop_unit*cap_scale}
Cwire_prop7 prop_load7 vss {wire_cap*wire_scale}
Cwire_range0_7 range0_load7 vss {wire_cap*wire_scale}
Cwire_range1_7 range1_load7 vss {wire_cap*wire_scale}
Nprop_dummy8 n8 vss prop_load_dummy8 vss nmos_lvt l=20n nfin=2 $ 2 fins keep 9 units under 10 ps
Cprop_dummy8 prop_load_dummy8 vss {prop_unit*cap_scale}
Nrange0__dummy8 prop_load_dummy8 range0 range0_load_dummy8 vss nmos_lvt l=20n nfin=1
Crange0__dummy8 range0_load_dummy8 vss {2*prop_unit*cap_scale}
Nrange1__dummy8 prop_load_dummy8 range1 range1_load_dummy8 vss nmos_lvt l=20n nfin=2
Crange1__dummy8 range1_load_dummy8 vss {6*prop_unit*cap_scale}
Cwire_prop_dummy8 prop_load_dummy8 vss {wire_cap*wire_scale}
Cwire_range0__dummy8 range0_load_dummy8 vss {wire_cap*wire_scale}
Cwire_range1__dummy8 range1_load_dummy8 vss {wire_cap*wire_scale}

* HOLD
* The hold pulls n8 low against its load. The main input always decides a stage, because the
* interpolating branch alone is weaker than the load, so one held node stops the ring at every code.
Nhold_p hold ring_en vdd vdd pmos_lvt l=20n nfin=6
Nhold_n hold ring_en vss vss nmos_lvt l=20n nfin=6
Cwire_hold hold vss {wire_cap*wire_scale}
Nhold0 n0 vss vss vss nmos_lvt l=20n nfin=48
Nhold1 n1 vss vss vss nmos_lvt l=20n nfin=48
Nhold2 n2 vss vss vss nmos_lvt l=20n nfin=48
Nhold3 n3 vss vss vss nmos_lvt l=20n nfin=48
Nhold4 n4 vss vss vss nmos_lvt l=20n nfin=48
Nhold5 n5 vss vss vss nmos_lvt l=20n nfin=48
Nhold6 n6 vss vss vss nmos_lvt l=20n nfin=48
Nhold7 n7 vss vss vss nmos_lvt l=20n nfin=48
Nhold8 n8 hold vss vss nmos_lvt l=20n nfin=48 $ 48 fins hold the node at 0.14 to 0.40 V against the 144-fin load, which is static at every code

* OUTPUT BUFFER DUMMIES
* n0, n1, n7 and n8 drive the real out_buffer outside the ring, whose inputs are the same 2:9 lvt pair.
* Each dummy output carries 12 fins of gate so it switches at a realistic rate and not in a fraction of a
* picosecond.
Nbuffer_p2 buffer2 n2 vdd vdd pmos_lvt l=20n nfin=9
Nbuffer_n2 buffer2 n2 vss vss nmos_lvt l=20n nfin=2
Nbuffer_load2 vss buffer2 vss vss nmos_lvt l=20n nfin=12
Cwire_buffer2 buffer2 vss {wire_cap}
Nbuffer_p3 buffer3 n3 vdd vdd pmos_lvt l=20n nfin=9
Nbuffer_n3 buffer3 n3 vss vss nmos_lvt l=20n nfin=2
Nbuffer_load3 vss buffer3 vss vss nmos_lvt l=20n nfin=12
Cwire_buffer3 buffer3 vss {wire_cap}
Nbuffer_p4 buffer4 n4 vdd vdd pmos_lvt l=20n nfin=9
Nbuffer_n4 buffer4 n4 vss vss nmos_lvt l=20n nfin=2
Nbuffer_load4 vss buffer4 vss vss nmos_lvt l=20n nfin=12
Cwire_buffer4 buffer4 vss {wire_cap}
Nbuffer_p5 buffer5 n5 vdd vdd pmos_lvt l=20n nfin=9
Nbuffer_n5 buffer5 n5 vss vss nmos_lvt l=20n nfin=2
Nbuffer_load5 vss buffer5 vss vss nmos_lvt l=20n nfin=12
Cwire_buffer5 buffer5 vss {wire_cap}
Nbuffer_p6 buffer6 n6 vdd vdd pmos_lvt l=20n nfin=9
Nbuffer_n6 buffer6 n6 vss vss nmos_lvt l=20n nfin=2
Nbuffer_load6 vss buffer6 vss vss nmos_lvt l=20n nfin=12
Cwire_buffer6 buffer6 vss {wire_cap}
.ends
