.subckt bias_mirror vbp vtop vfloor bypass vdd vss

* MAIN BRANCH REPLICA
* The replica carries the ring's main pull-down at a fifteenth of its size, so the load current follows the
* pull-down over process, supply and temperature and the interpolating branch stays below the load.
Nreplica_in replica vdd replica_mid vss nmos_lvt l=40n nfin=8 $ a fifteenth of the stage's main input
Nreplica_weight replica_mid vtop vss vss nmos_lvt l=40n nfin=32 $ 4x the input as in the stage, gate at vtop
Nmaster replica replica vdd vdd pmos_lvt l=40n nfin=16 $ each 144-fin load carries 9x the replica current, about 150 uA
Cwire_replica replica vss {wire_cap}
Cwire_replica_mid replica_mid vss {wire_cap}

* VBP FILTER
* The pole sits near 10 kHz, so the replica's noise and the resistor's own noise are cut a decade below
* 100 kHz. The capacitor to vdd carries vbp with a fast supply step, so the loads' source-gate voltage holds.
* The resistor is a third of the first ring's 1 Mohm. There the gate leakage of the 1800 load fins (3.4 nA
* at ss) dropped vbp 3.4 mV when the bypass opened, and the 2.7% slower ring failed the model's cold start.
* The capacitor was kept for its area.
Rfilter replica vbp {333k*res_scale}
Cfilter vbp vdd {50p*cap_scale}
Nbypass replica bypass vbp vss nmos_lvt l=20n nfin=8 $ shorts the resistor while the ring is held, a time constant near 0.1 us
Cwire_bypass bypass vss {wire_cap}

* STRING ENDS
* Both weight strings (2 kohm each, 1 kohm together) form the middle leg of this divider, so vtop and
* vfloor hold their ratio to vdd and res_scale drops out.
Rtop vdd vtop {533*res_scale}
Rfloor vfloor vss {3.13k*res_scale}
Cdecouple_vtop vtop vss {500f*cap_scale} $ absorbs the switch tree's charge at a code change
Cdecouple_vfloor vfloor vss {500f*cap_scale}
.ends
