.subckt ref_retime ref_in ckv fref_s ckr clk_ref vdd vss

* REFERENCE BUFFER
Nrefin refb ref_in vss vss nmos_lvt l=20n nfin=2 $ small input load for the reference driver
Nprefin refb ref_in vdd vdd pmos_lvt l=20n nfin=2
Nfrefs fref_s refb vss vss nmos_lvt l=20n nfin=8 $ nine sampler clocks, about 4 fF
Npfrefs fref_s refb vdd vdd pmos_lvt l=20n nfin=8
Nclkref clk_ref refb vss vss nmos_lvt l=20n nfin=1 $ drives a bridge input only
Npclkref clk_ref refb vdd vdd pmos_lvt l=20n nfin=1

* RETIMING
* The first flop decides on a ckv fall, half a DCO period from the lock point where the clk_out rise meets
* fref_s, so no decision sits on that edge. The second passes the result on the next ckv rise, which
* gives the first flop half a period to resolve and places ckr where the counter, stepping on ckv falls,
* is quiet.
Npearlyd earlym1 fref_s vdd vdd pmos_lvt l=20n nfin=1 $ decision flop
Npearlyc1 earlyx ckvb earlym1 vdd pmos_lvt l=20n nfin=2
Nearlyd earlyx fref_s vss vss nmos_lvt l=20n nfin=1
Npearlyc2 earlyy ckvb vdd vdd pmos_lvt l=20n nfin=2
Nearlyx earlyy earlyx earlym2 vss nmos_lvt l=20n nfin=2
Nearlyc2 earlym2 ckvb vss vss nmos_lvt l=20n nfin=2
Npearlyy earlyb earlyy vdd vdd pmos_lvt l=20n nfin=2
Nearlyy earlyb earlyy earlym3 vss nmos_lvt l=20n nfin=2
Nearlyc3 earlym3 ckvb vss vss nmos_lvt l=20n nfin=2
Nckvb ckvb ckv vss vss nmos_lvt l=20n nfin=2 $ decision clock
Npckvb ckvb ckv vdd vdd pmos_lvt l=20n nfin=2
Nplated latem1 earlyb vdd vdd pmos_lvt l=20n nfin=1
Nplatec1 latex ckv latem1 vdd pmos_lvt l=20n nfin=2
Nlated latex earlyb vss vss nmos_lvt l=20n nfin=1
Nplatec2 latey ckv vdd vdd pmos_lvt l=20n nfin=2
Nlatex latey latex latem2 vss nmos_lvt l=20n nfin=2
Nlatec2 latem2 ckv vss vss nmos_lvt l=20n nfin=2
Nplatey lateq latey vdd vdd pmos_lvt l=20n nfin=2
Nlatey lateq latey latem3 vss nmos_lvt l=20n nfin=2
Nlatec3 latem3 ckv vss vss nmos_lvt l=20n nfin=2
Nckrb ckrb lateq vss vss nmos_lvt l=20n nfin=2
Npckrb ckrb lateq vdd vdd pmos_lvt l=20n nfin=2
Nckr ckr ckrb vss vss nmos_lvt l=20n nfin=4 $ five capture clocks
Npckr ckr ckrb vdd vdd pmos_lvt l=20n nfin=4

* WIRE LOAD
Cwrefb refb vss {wire_cap}
Cwearlyb earlyb vss {wire_cap}
Cwckvb ckvb vss {wire_cap}
Cwlateq lateq vss {wire_cap}
Cwckrb ckrb vss {wire_cap}
Cwearlym1 earlym1 vss {wire_cap}
Cwearlyx earlyx vss {wire_cap}
Cwearlyy earlyy vss {wire_cap}
Cwearlym2 earlym2 vss {wire_cap}
Cwearlym3 earlym3 vss {wire_cap}
Cwlatem1 latem1 vss {wire_cap}
Cwlatex latex vss {wire_cap}
Cwlatey latey vss {wire_cap}
Cwlatem2 latem2 vss {wire_cap}
Cwlatem3 latem3 vss {wire_cap}
.ends
