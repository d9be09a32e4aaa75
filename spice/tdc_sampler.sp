.subckt tdc_sampler n0 n1 n2 n3 n4 n5 n6 n7 n8 fref_s state0 state1 state2 state3 state4 state5 state6 state7 state8 vdd vss

* CLOCKS
* hold_b opens the NMOS switches while fref_s itself opens the PMOS ones. fire starts the sense amplifiers
* and lifts the held nodes, two inverters after the switches have opened.
Nhold_b hold_b fref_s vss vss nmos_lvt l=20n nfin=12 $ skewed low, so the NMOS switches open with the PMOS ones
Nphold_b hold_b fref_s vdd vdd pmos_lvt l=20n nfin=1
Nfire_b fire_b fref_s vss vss nmos_lvt l=20n nfin=8
Npfire_b fire_b fref_s vdd vdd pmos_lvt l=20n nfin=8
Nfire fire fire_b vss vss nmos_lvt l=20n nfin=32 $ nine tails, 36 precharge gates and the boost capacitors
Npfire fire fire_b vdd vdd pmos_lvt l=20n nfin=32
Cwire_hold_b hold_b vss {wire_cap*wire_scale}
Cwire_fire_b fire_b vss {wire_cap*wire_scale}
Cwire_fire fire vss {wire_cap*wire_scale}

* TRACK AND HOLD
* One switch per ring node, shared by the two sense amplifiers that read it. The switch opens at the fref_s
* edge whatever the crossing level, so the decision instant barely moves with it. The boost capacitor lifts
* both held nodes of a pair alike, so the sense amplifier still decides fast after a 0.25 V crossing.
Nswitch0 n0 hold_b held0 vss nmos_lvt l=20n nfin=1 $ conducts at low crossings
Npswitch0 n0 fref_s held0 vdd pmos_lvt l=20n nfin=6 $ conducts at high crossings, and its size balances the opening instants
Cboost0 held0 fire {0.1f*cap_scale} $ about 0.1 V of lift, and the node's track load stays at 16 fins of gate
Cwire_held0 held0 vss {wire_cap*wire_scale}
Nswitch1 n1 hold_b held1 vss nmos_lvt l=20n nfin=1
Npswitch1 n1 fref_s held1 vdd pmos_lvt l=20n nfin=6
Cboost1 held1 fire {0.1f*cap_scale}
Cwire_held1 held1 vss {wire_cap*wire_scale}
Nswitch2 n2 hold_b held2 vss nmos_lvt l=20n nfin=1
Npswitch2 n2 fref_s held2 vdd pmos_lvt l=20n nfin=6
Cboost2 held2 fire {0.1f*cap_scale}
Cwire_held2 held2 vss {wire_cap*wire_scale}
Nswitch3 n3 hold_b held3 vss nmos_lvt l=20n nfin=1
Npswitch3 n3 fref_s held3 vdd pmos_lvt l=20n nfin=6
Cboost3 held3 fire {0.1f*cap_scale}
Cwire_held3 held3 vss {wire_cap*wire_scale}
Nswitch4 n4 hold_b held4 vss nmos_lvt l=20n nfin=1
Npswitch4 n4 fref_s held4 vdd pmos_lvt l=20n nfin=6
Cboost4 held4 fire {0.1f*cap_scale}
Cwire_held4 held4 vss {wire_cap*wire_scale}
Nswitch5 n5 hold_b held5 vss nmos_lvt l=20n nfin=1
Npswitch5 n5 fref_s held5 vdd pmos_lvt l=20n nfin=6
Cboost5 held5 fire {0.1f*cap_scale}
Cwire_held5 held5 vss {wire_cap*wire_scale}
Nswitch6 n6 hold_b held6 vss nmos_lvt l=20n nfin=1
Npswitch6 n6 fref_s held6 vdd pmos_lvt l=20n nfin=6
Cboost6 held6 fire {0.1f*cap_scale}
Cwire_held6 held6 vss {wire_cap*wire_scale}
Nswitch7 n7 hold_b held7 vss nmos_lvt l=20n nfin=1
Npswitch7 n7 fref_s held7 vdd pmos_lvt l=20n nfin=6
Cboost7 held7 fire {0.1f*cap_scale}
Cwire_held7 held7 vss {wire_cap*wire_scale}
Nswitch8 n8 hold_b held8 vss nmos_lvt l=20n nfin=1
Npswitch8 n8 fref_s held8 vdd pmos_lvt l=20n nfin=6
Cboost8 held8 fire {0.1f*cap_scale}
Cwire_held8 held8 vss {wire_cap*wire_scale}

* NODE PAIRS
Xflop0 held0 held1 fire state0 vdd vss sample_flop
Xflop1 held1 held2 fire state1 vdd vss sample_flop
Xflop2 held2 held3 fire state2 vdd vss sample_flop
Xflop3 held3 held4 fire state3 vdd vss sample_flop
Xflop4 held4 held5 fire state4 vdd vss sample_flop
Xflop5 held5 held6 fire state5 vdd vss sample_flop
Xflop6 held6 held7 fire state6 vdd vss sample_flop
Xflop7 held7 held8 fire state7 vdd vss sample_flop
Xflop8 held8 held0 fire state8 vdd vss sample_flop
.ends
