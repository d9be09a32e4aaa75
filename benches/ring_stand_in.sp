.subckt ring_stand_in n0 n1 n2 n3 n4 n5 n6 n7 n8 vbp vdd vss

* STAGES
* pseudo-NMOS inverters with a PMOS current-source load, giving the slow rise and low swing of the ring nodes
Xstage0 n8 n0 vbp vdd vss ring_stand_in_stage
Xstage1 n0 n1 vbp vdd vss ring_stand_in_stage
Xstage2 n1 n2 vbp vdd vss ring_stand_in_stage
Xstage3 n2 n3 vbp vdd vss ring_stand_in_stage
Xstage4 n3 n4 vbp vdd vss ring_stand_in_stage
Xstage5 n4 n5 vbp vdd vss ring_stand_in_stage
Xstage6 n5 n6 vbp vdd vss ring_stand_in_stage
Xstage7 n6 n7 vbp vdd vss ring_stand_in_stage
Xstage8 n7 n8 vbp vdd vss ring_stand_in_stage
.ends

.subckt ring_stand_in_stage in out vbp vdd vss
Npload out vbp vdd vdd pmos_lvt l=20n nfin=2
Ninput out in mid vss nmos_lvt l=20n nfin=4
Nweight mid vdd vss vss nmos_lvt l=20n nfin=4
Cnode out vss 1.7f $ stands for the band capacitors and wiring
Cwmid mid vss {wire_cap}
.ends
