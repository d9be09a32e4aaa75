.subckt weight_dac code0 code1 code2 code3 code4 code5 code6 vtop vfloor vout vdd vss
* The fine string spans the selected coarse segment. Each fine segment equals the coarse segment plus both
* switch paths in series with the string, so that 16 fine steps make exactly one coarse step. switch_path is
* their sum at tt in mid range, and Rtop trims the string back to 2 kohm.
.param coarse=250 switch_path=164 fine={coarse+switch_path}
.param fine_string={switch_path+15*fine} loaded={coarse*fine_string/(coarse+fine_string)}

* CODE COMPLEMENTS
Ninvert0n code0_b code0 vss vss nmos_lvt l=20n nfin=8 $ each fine bit drives 2 to 8 tree gates
Ninvert0p code0_b code0 vdd vdd pmos_lvt l=20n nfin=8
Ninvert1n code1_b code1 vss vss nmos_lvt l=20n nfin=8
Ninvert1p code1_b code1 vdd vdd pmos_lvt l=20n nfin=8
Ninvert2n code2_b code2 vss vss nmos_lvt l=20n nfin=8
Ninvert2p code2_b code2 vdd vdd pmos_lvt l=20n nfin=8
Ninvert3n code3_b code3 vss vss nmos_lvt l=20n nfin=8
Ninvert3p code3_b code3 vdd vdd pmos_lvt l=20n nfin=8
* Both polarities of a coarse bit come from matched inverters, so that the gate charge of the switches
* turning on and off cancels. With one side driven straight from the logic driver the bias ends took a
* 48 mV kick at a carry.
Ninvert4n code4_b code4 vss vss nmos_lvt l=20n nfin=24 $ about 2000 switch fins on each polarity
Ninvert4p code4_b code4 vdd vdd pmos_lvt l=20n nfin=24
Nrestore4n code4_t code4_b vss vss nmos_lvt l=20n nfin=24
Nrestore4p code4_t code4_b vdd vdd pmos_lvt l=20n nfin=24
Ninvert5n code5_b code5 vss vss nmos_lvt l=20n nfin=24
Ninvert5p code5_b code5 vdd vdd pmos_lvt l=20n nfin=24
Nrestore5n code5_t code5_b vss vss nmos_lvt l=20n nfin=24
Nrestore5p code5_t code5_b vdd vdd pmos_lvt l=20n nfin=24
Ninvert6n code6_b code6 vss vss nmos_lvt l=20n nfin=24
Ninvert6p code6_b code6 vdd vdd pmos_lvt l=20n nfin=24
Nrestore6n code6_t code6_b vss vss nmos_lvt l=20n nfin=24
Nrestore6p code6_t code6_b vdd vdd pmos_lvt l=20n nfin=24
Cwire_code0_b code0_b vss {wire_cap}
Cwire_code1_b code1_b vss {wire_cap}
Cwire_code2_b code2_b vss {wire_cap}
Cwire_code3_b code3_b vss {wire_cap}
Cwire_code4_b code4_b vss {wire_cap}
Cwire_code5_b code5_b vss {wire_cap}
Cwire_code6_b code6_b vss {wire_cap}
Cwire_code4_t code4_t vss {wire_cap}
Cwire_code5_t code5_t vss {wire_cap}
Cwire_code6_t code6_t vss {wire_cap}

* COARSE STRING
Rcoarse0 vfloor coarse1 {coarse*res_scale}
Rcoarse1 coarse1 coarse2 {coarse*res_scale}
Rcoarse2 coarse2 coarse3 {coarse*res_scale}
Rcoarse3 coarse3 coarse4 {coarse*res_scale}
Rcoarse4 coarse4 coarse5 {coarse*res_scale}
Rcoarse5 coarse5 coarse6 {coarse*res_scale}
Rcoarse6 coarse6 coarse7 {coarse*res_scale}
Rcoarse7 coarse7 coarse8 {coarse*res_scale}
Rtop coarse8 vtop {(coarse-loaded)*res_scale} $ the loaded segment is short by this much
Cwire_coarse1 coarse1 vss {wire_cap}
Cwire_coarse2 coarse2 vss {wire_cap}
Cwire_coarse3 coarse3 vss {wire_cap}
Cwire_coarse4 coarse4 vss {wire_cap}
Cwire_coarse5 coarse5 vss {wire_cap}
Cwire_coarse6 coarse6 vss {wire_cap}
Cwire_coarse7 coarse7 vss {wire_cap}
Cwire_coarse8 coarse8 vss {wire_cap}

* FINE STRING
Rfine1 fine0 fine1 {fine*res_scale}
Rfine2 fine1 fine2 {fine*res_scale}
Rfine3 fine2 fine3 {fine*res_scale}
Rfine4 fine3 fine4 {fine*res_scale}
Rfine5 fine4 fine5 {fine*res_scale}
Rfine6 fine5 fine6 {fine*res_scale}
Rfine7 fine6 fine7 {fine*res_scale}
Rfine8 fine7 fine8 {fine*res_scale}
Rfine9 fine8 fine9 {fine*res_scale}
Rfine10 fine9 fine10 {fine*res_scale}
Rfine11 fine10 fine11 {fine*res_scale}
Rfine12 fine11 fine12 {fine*res_scale}
Rfine13 fine12 fine13 {fine*res_scale}
Rfine14 fine13 fine14 {fine*res_scale}
Rfine15 fine14 fine15 {fine*res_scale}
Cwire_fine0 fine0 vss {wire_cap}
Cwire_fine1 fine1 vss {wire_cap}
Cwire_fine2 fine2 vss {wire_cap}
Cwire_fine3 fine3 vss {wire_cap}
Cwire_fine4 fine4 vss {wire_cap}
Cwire_fine5 fine5 vss {wire_cap}
Cwire_fine6 fine6 vss {wire_cap}
Cwire_fine7 fine7 vss {wire_cap}
Cwire_fine8 fine8 vss {wire_cap}
Cwire_fine9 fine9 vss {wire_cap}
Cwire_fine10 fine10 vss {wire_cap}
Cwire_fine11 fine11 vss {wire_cap}
Cwire_fine12 fine12 vss {wire_cap}
Cwire_fine13 fine13 vss {wire_cap}
Cwire_fine14 fine14 vss {wire_cap}
Cwire_fine15 fine15 vss {wire_cap}

* The two coarse trees carry the fine string current, so their on-resistance enters the fine step.
* They are wide enough that its spread over corners and taps (0.55 to 1.8 times switch_path) moves a
* coarse boundary by under 0.4 LSB at the three corners. Wider ones kick the bias harder at a carry.
* BOTTOM TREE, CODE4
Nbottom0_0 vfloor code4_t bottom0_0 vdd pmos_lvt l=20n nfin=256 $ widths rise towards the root, where fewer switches share the fins
Nbottom0_1 coarse1 code4_b bottom0_0 vdd pmos_lvt l=20n nfin=256
Nbottom0_2 coarse2 code4_t bottom0_1 vdd pmos_lvt l=20n nfin=256
Nbottom0_3 coarse3 code4_b bottom0_1 vdd pmos_lvt l=20n nfin=256
Nbottom0_4 coarse4 code4_t bottom0_2 vdd pmos_lvt l=20n nfin=256
Nbottom0_5 coarse5 code4_b bottom0_2 vdd pmos_lvt l=20n nfin=256
Nbottom0_6 coarse6 code4_t bottom0_3 vdd pmos_lvt l=20n nfin=256
Nbottom0_7 coarse7 code4_b bottom0_3 vdd pmos_lvt l=20n nfin=256
Cwire_bottom0_0 bottom0_0 vss {wire_cap}
Cwire_bottom0_1 bottom0_1 vss {wire_cap}
Cwire_bottom0_2 bottom0_2 vss {wire_cap}
Cwire_bottom0_3 bottom0_3 vss {wire_cap}

* BOTTOM TREE, CODE5
Nbottom1_0 bottom0_0 code5_t bottom1_0 vdd pmos_lvt l=20n nfin=384
Nbottom1_1 bottom0_1 code5_b bottom1_0 vdd pmos_lvt l=20n nfin=384
Nbottom1_2 bottom0_2 code5_t bottom1_1 vdd pmos_lvt l=20n nfin=384
Nbottom1_3 bottom0_3 code5_b bottom1_1 vdd pmos_lvt l=20n nfin=384
Cwire_bottom1_0 bottom1_0 vss {wire_cap}
Cwire_bottom1_1 bottom1_1 vss {wire_cap}

* BOTTOM TREE, CODE6
Nbottom2_0 bottom1_0 code6_t fine0 vdd pmos_lvt l=20n nfin=512
Nbottom2_1 bottom1_1 code6_b fine0 vdd pmos_lvt l=20n nfin=512

* TOP TREE, CODE4
Ntop0_0 coarse1 code4_t top0_0 vdd pmos_lvt l=20n nfin=256
Ntop0_1 coarse2 code4_b top0_0 vdd pmos_lvt l=20n nfin=256
Ntop0_2 coarse3 code4_t top0_1 vdd pmos_lvt l=20n nfin=256
Ntop0_3 coarse4 code4_b top0_1 vdd pmos_lvt l=20n nfin=256
Ntop0_4 coarse5 code4_t top0_2 vdd pmos_lvt l=20n nfin=256
Ntop0_5 coarse6 code4_b top0_2 vdd pmos_lvt l=20n nfin=256
Ntop0_6 coarse7 code4_t top0_3 vdd pmos_lvt l=20n nfin=256
Ntop0_7 coarse8 code4_b top0_3 vdd pmos_lvt l=20n nfin=256
Cwire_top0_0 top0_0 vss {wire_cap}
Cwire_top0_1 top0_1 vss {wire_cap}
Cwire_top0_2 top0_2 vss {wire_cap}
Cwire_top0_3 top0_3 vss {wire_cap}

* TOP TREE, CODE5
Ntop1_0 top0_0 code5_t top1_0 vdd pmos_lvt l=20n nfin=384
Ntop1_1 top0_1 code5_b top1_0 vdd pmos_lvt l=20n nfin=384
Ntop1_2 top0_2 code5_t top1_1 vdd pmos_lvt l=20n nfin=384
Ntop1_3 top0_3 code5_b top1_1 vdd pmos_lvt l=20n nfin=384
Cwire_top1_0 top1_0 vss {wire_cap}
Cwire_top1_1 top1_1 vss {wire_cap}

* TOP TREE, CODE6
Ntop2_0 top1_0 code6_t fine15 vdd pmos_lvt l=20n nfin=512
Ntop2_1 top1_1 code6_b fine15 vdd pmos_lvt l=20n nfin=512

* The fine tree carries no DC. Its widths rise towards vout, which holds the ring's gates and the
* decoupling, so that an LSB step at the mid-string tap settles in about 1.5 ns at tt.
* BRANCH TREE, CODE0
Nbranch0_0 fine0 code0 branch0_0 vdd pmos_lvt l=20n nfin=48
Nbranch0_1 fine1 code0_b branch0_0 vdd pmos_lvt l=20n nfin=48
Nbranch0_2 fine2 code0 branch0_1 vdd pmos_lvt l=20n nfin=48
Nbranch0_3 fine3 code0_b branch0_1 vdd pmos_lvt l=20n nfin=48
Nbranch0_4 fine4 code0 branch0_2 vdd pmos_lvt l=20n nfin=48
Nbranch0_5 fine5 code0_b branch0_2 vdd pmos_lvt l=20n nfin=48
Nbranch0_6 fine6 code0 branch0_3 vdd pmos_lvt l=20n nfin=48
Nbranch0_7 fine7 code0_b branch0_3 vdd pmos_lvt l=20n nfin=48
Nbranch0_8 fine8 code0 branch0_4 vdd pmos_lvt l=20n nfin=48
Nbranch0_9 fine9 code0_b branch0_4 vdd pmos_lvt l=20n nfin=48
Nbranch0_10 fine10 code0 branch0_5 vdd pmos_lvt l=20n nfin=48
Nbranch0_11 fine11 code0_b branch0_5 vdd pmos_lvt l=20n nfin=48
Nbranch0_12 fine12 code0 branch0_6 vdd pmos_lvt l=20n nfin=48
Nbranch0_13 fine13 code0_b branch0_6 vdd pmos_lvt l=20n nfin=48
Nbranch0_14 fine14 code0 branch0_7 vdd pmos_lvt l=20n nfin=48
Nbranch0_15 fine15 code0_b branch0_7 vdd pmos_lvt l=20n nfin=48
Cwire_branch0_0 branch0_0 vss {wire_cap}
Cwire_branch0_1 branch0_1 vss {wire_cap}
Cwire_branch0_2 branch0_2 vss {wire_cap}
Cwire_branch0_3 branch0_3 vss {wire_cap}
Cwire_branch0_4 branch0_4 vss {wire_cap}
Cwire_branch0_5 branch0_5 vss {wire_cap}
Cwire_branch0_6 branch0_6 vss {wire_cap}
Cwire_branch0_7 branch0_7 vss {wire_cap}

* BRANCH TREE, CODE1
Nbranch1_0 branch0_0 code1 branch1_0 vdd pmos_lvt l=20n nfin=64
Nbranch1_1 branch0_1 code1_b branch1_0 vdd pmos_lvt l=20n nfin=64
Nbranch1_2 branch0_2 code1 branch1_1 vdd pmos_lvt l=20n nfin=64
Nbranch1_3 branch0_3 code1_b branch1_1 vdd pmos_lvt l=20n nfin=64
Nbranch1_4 branch0_4 code1 branch1_2 vdd pmos_lvt l=20n nfin=64
Nbranch1_5 branch0_5 code1_b branch1_2 vdd pmos_lvt l=20n nfin=64
Nbranch1_6 branch0_6 code1 branch1_3 vdd pmos_lvt l=20n nfin=64
Nbranch1_7 branch0_7 code1_b branch1_3 vdd pmos_lvt l=20n nfin=64
Cwire_branch1_0 branch1_0 vss {wire_cap}
Cwire_branch1_1 branch1_1 vss {wire_cap}
Cwire_branch1_2 branch1_2 vss {wire_cap}
Cwire_branch1_3 branch1_3 vss {wire_cap}

* BRANCH TREE, CODE2
Nbranch2_0 branch1_0 code2 branch2_0 vdd pmos_lvt l=20n nfin=128
Nbranch2_1 branch1_1 code2_b branch2_0 vdd pmos_lvt l=20n nfin=128
Nbranch2_2 branch1_2 code2 branch2_1 vdd pmos_lvt l=20n nfin=128
Nbranch2_3 branch1_3 code2_b branch2_1 vdd pmos_lvt l=20n nfin=128
Cwire_branch2_0 branch2_0 vss {wire_cap}
Cwire_branch2_1 branch2_1 vss {wire_cap}

* BRANCH TREE, CODE3
Nbranch3_0 branch2_0 code3 vout vdd pmos_lvt l=20n nfin=192
Nbranch3_1 branch2_1 code3_b vout vdd pmos_lvt l=20n nfin=192

* OUTPUT
Cdecouple vout vss {150f*cap_scale} $ the ring's kicks put 5 LSB of ripple on the 15 fF of vw_int without it
.ends
