.subckt out_buffer n0 n1 n7 n8 out vdd vss

* FIRST INVERTER ON N0
* The ring nodes swing from about 0.11 V to vdd, so their mid-swing (0.399 V at tt, 0.377 V at ss, 0.421 V
* at ff) follows vdd across corners. An rvt NMOS against an slvt PMOS trips at 0.395, 0.383 and 0.407 V.
* An lvt pair skewed by fins alone moves three times less from ss to ff and misses by up to 20 mV.
Nfirst b1 n0 vss vss nmos_rvt l=20n nfin=6 $ 6 and 5 fins set the trip and hold its mismatch to about 6 mV
Npfirst b1 n0 vdd vdd pmos_slvt l=20n nfin=5

* DUMMY INPUTS
* n1, n7 and n8 carry the same input pair as n0 and the ring's dummies on n2 to n6.
Ndummy_n1 dummy1 n1 vss vss nmos_rvt l=20n nfin=6 $ same pair as the first inverter
Npdummy_n1 dummy1 n1 vdd vdd pmos_slvt l=20n nfin=5
Ndummy_load1 vss dummy1 vss vss nmos_lvt l=20n nfin=12 $ about the gate of the second inverter, as in the ring
Ndummy_n7 dummy7 n7 vss vss nmos_rvt l=20n nfin=6
Npdummy_n7 dummy7 n7 vdd vdd pmos_slvt l=20n nfin=5
Ndummy_load7 vss dummy7 vss vss nmos_lvt l=20n nfin=12
Ndummy_n8 dummy8 n8 vss vss nmos_rvt l=20n nfin=6
Npdummy_n8 dummy8 n8 vdd vdd pmos_slvt l=20n nfin=5
Ndummy_load8 vss dummy8 vss vss nmos_lvt l=20n nfin=12

* INVERTER CHAIN
* The second inverter repeats the skewed pair. Its early crossing of the slow b1 fall (rvt pull-down, worst at
* ss) makes up for that fall. With an lvt 6:6 pair the ring at its presets gave 49.84, 48.85 and 50.15% at
* tt, ss and ff, and with this pair 50.41, 49.76 and 50.51%.
Nsecond b2 b1 vss vss nmos_rvt l=20n nfin=6 $ same pair as the first inverter
Npsecond b2 b1 vdd vdd pmos_slvt l=20n nfin=5
Nthird b3 b2 vss vss nmos_lvt l=20n nfin=18 $ fanout three
Npthird b3 b2 vdd vdd pmos_lvt l=20n nfin=18
Nlast out b3 vss vss nmos_lvt l=20n nfin=54 $ about 22 fF of clock root
Nplast out b3 vdd vdd pmos_lvt l=20n nfin=54

* WIRE LOAD
Cwb1 b1 vss {wire_cap}
Cwb2 b2 vss {wire_cap}
Cwb3 b3 vss {wire_cap}
Cwdummy1 dummy1 vss {wire_cap}
Cwdummy7 dummy7 vss {wire_cap}
Cwdummy8 dummy8 vss {wire_cap}
.ends
