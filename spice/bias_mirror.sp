.subckt bias_mirror vbp vtop vfloor vdd vss

* REFERENCE CURRENT
Rreference vdd reference {11k*res_scale}
Nreference reference reference vss vss nmos_lvt l=40n nfin=2 $ about 23 uA at tt with 0.25 V across the resistor
Cwire_reference reference vss {wire_cap}

* LOAD GATE BIAS
Nmirror vbp reference vss vss nmos_lvt l=40n nfin=24 $ x12 of the reference
Nmaster vbp vbp vdd vdd pmos_lvt l=40n nfin=24 $ same length as the ring loads, which mirror it 25:1 (600 fins)
Cdecouple_vbp vbp vss {500f*cap_scale} $ holds vbp against the ring's drain kicks

* STRING ENDS
* Both weight strings (1 kohm together) form the middle of this divider, so vtop and vfloor hold their ratio to vdd.
Rtop vdd vtop {533*res_scale}
Rfloor vfloor vss {3.13k*res_scale}
Cdecouple_vtop vtop vss {500f*cap_scale} $ absorbs the switch tree's charge at a code change
Cdecouple_vfloor vfloor vss {500f*cap_scale}
.ends
