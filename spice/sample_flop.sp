.subckt sample_flop inp inn clk q vdd vss

* SENSE AMPLIFIER
Ntail t clk vss vss nmos_lvt l=20n nfin=4 $ twice the pair so t falls fast
Ninp x inp t vss nmos_lvt l=20n nfin=2 $ 20 mV pair sigma, two gates on each ring node
Ninn y inn t vss nmos_lvt l=20n nfin=2 $ matched to inp
Ncrossa sa sb x vss nmos_lvt l=20n nfin=2 $ regeneration
Ncrossb sb sa y vss nmos_lvt l=20n nfin=2
Npcrossa sa sb vdd vdd pmos_lvt l=20n nfin=2 $ restores the winning side
Npcrossb sb sa vdd vdd pmos_lvt l=20n nfin=2
Npresa sa clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, one fin is enough in half a reference period
Npresb sb clk vdd vdd pmos_lvt l=20n nfin=1
Npresx x clk vdd vdd pmos_lvt l=20n nfin=1 $ x and y too, so no decision is remembered
Npresy y clk vdd vdd pmos_lvt l=20n nfin=1

* HOLD LATCH
* NAND pair set by sa falling (inp above inn), both inputs high during precharge hold q
Npseta q sa vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives only a bridge input
Npsetb q qb vdd vdd pmos_lvt l=20n nfin=1
Nseta q sa ms vss nmos_lvt l=20n nfin=1
Nsetb ms qb vss vss nmos_lvt l=20n nfin=1
Npresetsa qb sb vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the set gate, equal load on sa and sb
Npresetsb qb q vdd vdd pmos_lvt l=20n nfin=1
Nresetsa qb sb mr vss nmos_lvt l=20n nfin=1
Nresetsb mr q vss vss nmos_lvt l=20n nfin=1

* WIRE LOAD
Cwt t vss {wire_cap*wire_scale}
Cwx x vss {wire_cap*wire_scale}
Cwy y vss {wire_cap*wire_scale}
Cwsa sa vss {wire_cap*wire_scale}
Cwsb sb vss {wire_cap*wire_scale}
Cwqb qb vss {wire_cap*wire_scale}
Cwms ms vss {wire_cap*wire_scale}
Cwmr mr vss {wire_cap*wire_scale}
.ends
