.subckt out_buffer n0 n1 n7 n8 out vdd vss

* SET ON THE N0 RISE
* n7 is high when n0 rises and falls 7/18 of a period later, so set is low for 7/18 of a period and
* has gone high again well before reset begins. Each input gets 2 fins a side, the ring's dummy load.
Nset_n0 set n0 set_stack vss nmos_lvt l=20n nfin=2 $ late input next to the output
Nset_n7 set_stack n7 vss vss nmos_lvt l=20n nfin=2 $ ring dummy load on n7
Npset_n0 set n0 vdd vdd pmos_lvt l=20n nfin=2 $ ring dummy load on n0
Npset_n7 set n7 vdd vdd pmos_lvt l=20n nfin=2 $ ring dummy load on n7

* RESET HALF A PERIOD LATER
* Two inverters on n8 and n1 share their output. n8 rises 1/18 of a period before the half period and
* n1 as long after. The shared node crosses nearer the n8 rise, because n1 only falls to about 0.10 V and
* its PMOS loses to n8's NMOS, and the delay inverters below make up the difference.
Nreset_n8 reset_b n8 vss vss nmos_lvt l=20n nfin=2 $ equal pair, 1:1 interpolation
Npreset_n8 reset_b n8 vdd vdd pmos_lvt l=20n nfin=2 $ ring dummy load on n8
Nreset_n1 reset_b n1 vss vss nmos_lvt l=20n nfin=2 $ ring dummy load on n1
Npreset_n1 reset_b n1 vdd vdd pmos_lvt l=20n nfin=2 $ ring dummy load on n1
Nreset_delay1 reset_d1 reset_b vss vss nmos_lvt l=20n nfin=2 $ two inverters match the slower set path
Npreset_delay1 reset_d1 reset_b vdd vdd pmos_lvt l=20n nfin=2
Nreset_delay2 reset_d2 reset_d1 vss vss nmos_lvt l=20n nfin=2
Npreset_delay2 reset_d2 reset_d1 vdd vdd pmos_lvt l=20n nfin=2
Nreset reset reset_d2 vss vss nmos_lvt l=20n nfin=2
Npreset reset reset_d2 vdd vdd pmos_lvt l=20n nfin=2

* OUTPUT LATCH
* set pulls the latch up directly. The pull-down needs set high as well, so it never fights the set edge.
Npull_up latch set vdd vdd pmos_lvt l=20n nfin=4 $ twice the first inverter and keeper
Npull_down latch reset latch_stack vss nmos_lvt l=20n nfin=4 $ late input next to the output
Npull_down_set latch_stack set vss vss nmos_lvt l=20n nfin=3 $ 3 fins centre the duty at tt, 2 gave 50.8% and 4 gave 48.9% on replayed nodes
Nkeep latch b1 vss vss nmos_lvt l=20n nfin=1 $ holds the latch between the two pulses
Npkeep latch b1 vdd vdd pmos_lvt l=20n nfin=1 $ smallest device, loses to either drive

* INVERTER CHAIN
Nfirst b1 latch vss vss nmos_lvt l=20n nfin=2 $ fanout three of the chain from 54 fins
Npfirst b1 latch vdd vdd pmos_lvt l=20n nfin=2
Nsecond b2 b1 vss vss nmos_lvt l=20n nfin=6 $ fanout three
Npsecond b2 b1 vdd vdd pmos_lvt l=20n nfin=6
Nthird b3 b2 vss vss nmos_lvt l=20n nfin=18 $ fanout three
Npthird b3 b2 vdd vdd pmos_lvt l=20n nfin=18
Nlast out b3 vss vss nmos_lvt l=20n nfin=54 $ about 22 fF of clock root
Nplast out b3 vdd vdd pmos_lvt l=20n nfin=54

* WIRE LOAD
Cwset set vss {wire_cap}
Cwreset_b reset_b vss {wire_cap}
Cwreset_d1 reset_d1 vss {wire_cap}
Cwreset_d2 reset_d2 vss {wire_cap}
Cwreset reset vss {wire_cap}
Cwlatch latch vss {wire_cap}
Cwb1 b1 vss {wire_cap}
Cwb2 b2 vss {wire_cap}
Cwb3 b3 vss {wire_cap}
.ends
