.subckt sample_flop inp inn clk q vdd vss

* SENSE AMPLIFIER
Ntail t clk vss vss nmos_lvt l=20n nfin=8 $ twice the pair so t falls fast
Ninp x inp t vss nmos_lvt l=20n nfin=4 $ 14 mV pair sigma, and two pairs on a held node stay within 16 fins of ring load
Ninn y inn t vss nmos_lvt l=20n nfin=4 $ matched to inp
Ncrossa sa sb x vss nmos_lvt l=20n nfin=2 $ regeneration
Ncrossb sb sa y vss nmos_lvt l=20n nfin=2
Npcrossa sa sb vdd vdd pmos_lvt l=20n nfin=2 $ restores the winning side
Npcrossb sb sa vdd vdd pmos_lvt l=20n nfin=2
Npresa sa clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, one fin is enough in half a reference period
Npresb sb clk vdd vdd pmos_lvt l=20n nfin=1
Npresx x clk vdd vdd pmos_lvt l=20n nfin=1 $ x and y too, so no decision is remembered
Npresy y clk vdd vdd pmos_lvt l=20n nfin=1

* OUTPUT INVERTERS
* sa and sb each drive one inverter, so their load does not depend on the state that q holds.
Nsan san sa vss vss nmos_lvt l=20n nfin=1
Npsan san sa vdd vdd pmos_lvt l=20n nfin=1
Nsbn sbn sb vss vss nmos_lvt l=20n nfin=1
Npsbn sbn sb vdd vdd pmos_lvt l=20n nfin=1

* HOLD LATCH
* NOR pair set by san (inp above inn) and reset by sbn, both low while precharged
Nresetq q sbn vss vss nmos_lvt l=20n nfin=1 $ minimum, drives only a bridge input
Nholdq q qb vss vss nmos_lvt l=20n nfin=1
Npresetq q sbn mq vdd pmos_lvt l=20n nfin=1
Npholdq mq qb vdd vdd pmos_lvt l=20n nfin=1
Nsetqb qb san vss vss nmos_lvt l=20n nfin=1
Nholdqb qb q vss vss nmos_lvt l=20n nfin=1
Npsetqb qb san mqb vdd pmos_lvt l=20n nfin=1
Npholdqb mqb q vdd vdd pmos_lvt l=20n nfin=1

* WIRE LOAD
Cwt t vss {wire_cap*wire_scale}
Cwx x vss {wire_cap*wire_scale}
Cwy y vss {wire_cap*wire_scale}
Cwsa sa vss {wire_cap*wire_scale}
Cwsb sb vss {wire_cap*wire_scale}
Cwsan san vss {wire_cap*wire_scale}
Cwsbn sbn vss {wire_cap*wire_scale}
Cwqb qb vss {wire_cap*wire_scale}
Cwmq mq vss {wire_cap*wire_scale}
Cwmqb mqb vss {wire_cap*wire_scale}
.ends
