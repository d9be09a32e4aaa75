.subckt phase_counter ckv ckr count0 count1 count2 count3 count4 vdd vss

* RIPPLE COUNTER
* Bit 0 steps on ckv falls, like the retime decision, and each higher bit is a TSPC toggle flop clocked
* by the inverse of the bit below, so every bit has settled within five clock-to-q delays of a ckv fall.
Nckvb ckvb ckv vss vss nmos_lvt l=20n nfin=2 $ clock of bit 0
Npckvb ckvb ckv vdd vdd pmos_lvt l=20n nfin=2
Npbit0d bit0m1 toggle0 vdd vdd pmos_lvt l=20n nfin=1 $ D single fin, stack doubled against the keeper
Npbit0c1 bit0x ckvb bit0m1 vdd pmos_lvt l=20n nfin=2
Nbit0d bit0x toggle0 vss vss nmos_lvt l=20n nfin=1
Npbit0c2 bit0y ckvb vdd vdd pmos_lvt l=20n nfin=2
Nbit0x bit0y bit0x bit0m2 vss nmos_lvt l=20n nfin=2
Nbit0c2 bit0m2 ckvb vss vss nmos_lvt l=20n nfin=2
Npbit0y toggle0 bit0y vdd vdd pmos_lvt l=20n nfin=2
Nbit0y toggle0 bit0y bit0m3 vss nmos_lvt l=20n nfin=2
Nbit0c3 bit0m3 ckvb vss vss nmos_lvt l=20n nfin=2
Ncarry0 carry0 toggle0 vss vss nmos_lvt l=20n nfin=1 $ clock of the next bit
Npcarry0 carry0 toggle0 vdd vdd pmos_lvt l=20n nfin=1
Nkeep0 toggle0 carry0 vss vss nmos_lvt l=40n nfin=1 $ weak keeper, upper bits idle for ns
Npkeep0 toggle0 carry0 vdd vdd pmos_lvt l=40n nfin=1
Npbit1d bit1m1 toggle1 vdd vdd pmos_lvt l=20n nfin=1
Npbit1c1 bit1x carry0 bit1m1 vdd pmos_lvt l=20n nfin=2
Nbit1d bit1x toggle1 vss vss nmos_lvt l=20n nfin=1
Npbit1c2 bit1y carry0 vdd vdd pmos_lvt l=20n nfin=2
Nbit1x bit1y bit1x bit1m2 vss nmos_lvt l=20n nfin=2
Nbit1c2 bit1m2 carry0 vss vss nmos_lvt l=20n nfin=2
Npbit1y toggle1 bit1y vdd vdd pmos_lvt l=20n nfin=2
Nbit1y toggle1 bit1y bit1m3 vss nmos_lvt l=20n nfin=2
Nbit1c3 bit1m3 carry0 vss vss nmos_lvt l=20n nfin=2
Ncarry1 carry1 toggle1 vss vss nmos_lvt l=20n nfin=1
Npcarry1 carry1 toggle1 vdd vdd pmos_lvt l=20n nfin=1
Nkeep1 toggle1 carry1 vss vss nmos_lvt l=40n nfin=1
Npkeep1 toggle1 carry1 vdd vdd pmos_lvt l=40n nfin=1
Npbit2d bit2m1 toggle2 vdd vdd pmos_lvt l=20n nfin=1
Npbit2c1 bit2x carry1 bit2m1 vdd pmos_lvt l=20n nfin=2
Nbit2d bit2x toggle2 vss vss nmos_lvt l=20n nfin=1
Npbit2c2 bit2y carry1 vdd vdd pmos_lvt l=20n nfin=2
Nbit2x bit2y bit2x bit2m2 vss nmos_lvt l=20n nfin=2
Nbit2c2 bit2m2 carry1 vss vss nmos_lvt l=20n nfin=2
Npbit2y toggle2 bit2y vdd vdd pmos_lvt l=20n nfin=2
Nbit2y toggle2 bit2y bit2m3 vss nmos_lvt l=20n nfin=2
Nbit2c3 bit2m3 carry1 vss vss nmos_lvt l=20n nfin=2
Ncarry2 carry2 toggle2 vss vss nmos_lvt l=20n nfin=1
Npcarry2 carry2 toggle2 vdd vdd pmos_lvt l=20n nfin=1
Nkeep2 toggle2 carry2 vss vss nmos_lvt l=40n nfin=1
Npkeep2 toggle2 carry2 vdd vdd pmos_lvt l=40n nfin=1
Npbit3d bit3m1 toggle3 vdd vdd pmos_lvt l=20n nfin=1
Npbit3c1 bit3x carry2 bit3m1 vdd pmos_lvt l=20n nfin=2
Nbit3d bit3x toggle3 vss vss nmos_lvt l=20n nfin=1
Npbit3c2 bit3y carry2 vdd vdd pmos_lvt l=20n nfin=2
Nbit3x bit3y bit3x bit3m2 vss nmos_lvt l=20n nfin=2
Nbit3c2 bit3m2 carry2 vss vss nmos_lvt l=20n nfin=2
Npbit3y toggle3 bit3y vdd vdd pmos_lvt l=20n nfin=2
Nbit3y toggle3 bit3y bit3m3 vss nmos_lvt l=20n nfin=2
Nbit3c3 bit3m3 carry2 vss vss nmos_lvt l=20n nfin=2
Ncarry3 carry3 toggle3 vss vss nmos_lvt l=20n nfin=1
Npcarry3 carry3 toggle3 vdd vdd pmos_lvt l=20n nfin=1
Nkeep3 toggle3 carry3 vss vss nmos_lvt l=40n nfin=1
Npkeep3 toggle3 carry3 vdd vdd pmos_lvt l=40n nfin=1
Npbit4d bit4m1 toggle4 vdd vdd pmos_lvt l=20n nfin=1
Npbit4c1 bit4x carry3 bit4m1 vdd pmos_lvt l=20n nfin=2
Nbit4d bit4x toggle4 vss vss nmos_lvt l=20n nfin=1
Npbit4c2 bit4y carry3 vdd vdd pmos_lvt l=20n nfin=2
Nbit4x bit4y bit4x bit4m2 vss nmos_lvt l=20n nfin=2
Nbit4c2 bit4m2 carry3 vss vss nmos_lvt l=20n nfin=2
Npbit4y toggle4 bit4y vdd vdd pmos_lvt l=20n nfin=2
Nbit4y toggle4 bit4y bit4m3 vss nmos_lvt l=20n nfin=2
Nbit4c3 bit4m3 carry3 vss vss nmos_lvt l=20n nfin=2
Ncarry4 carry4 toggle4 vss vss nmos_lvt l=20n nfin=1
Npcarry4 carry4 toggle4 vdd vdd pmos_lvt l=20n nfin=1
Nkeep4 toggle4 carry4 vss vss nmos_lvt l=40n nfin=1
Npkeep4 toggle4 carry4 vdd vdd pmos_lvt l=40n nfin=1

* CAPTURE REGISTER
* ckr rises on the ckv rise after the edge that moved the count, so the bits are settled and the next change is half a period away.
Npcap0d cap0m1 toggle0 vdd vdd pmos_lvt l=20n nfin=1 $ stack doubled against the keeper
Npcap0c1 cap0x ckr cap0m1 vdd pmos_lvt l=20n nfin=2
Ncap0d cap0x toggle0 vss vss nmos_lvt l=20n nfin=1
Npcap0c2 cap0y ckr vdd vdd pmos_lvt l=20n nfin=2
Ncap0x cap0y cap0x cap0m2 vss nmos_lvt l=20n nfin=2
Ncap0c2 cap0m2 ckr vss vss nmos_lvt l=20n nfin=2
Npcap0y held0 cap0y vdd vdd pmos_lvt l=20n nfin=2
Ncap0y held0 cap0y cap0m3 vss nmos_lvt l=20n nfin=2
Ncap0c3 cap0m3 ckr vss vss nmos_lvt l=20n nfin=2
Nout0 count0 held0 vss vss nmos_lvt l=20n nfin=1
Npout0 count0 held0 vdd vdd pmos_lvt l=20n nfin=1
Nhold0 held0 count0 vss vss nmos_lvt l=40n nfin=1 $ keeper, count must hold for 4 ns
Nphold0 held0 count0 vdd vdd pmos_lvt l=40n nfin=1
Npcap1d cap1m1 toggle1 vdd vdd pmos_lvt l=20n nfin=1
Npcap1c1 cap1x ckr cap1m1 vdd pmos_lvt l=20n nfin=2
Ncap1d cap1x toggle1 vss vss nmos_lvt l=20n nfin=1
Npcap1c2 cap1y ckr vdd vdd pmos_lvt l=20n nfin=2
Ncap1x cap1y cap1x cap1m2 vss nmos_lvt l=20n nfin=2
Ncap1c2 cap1m2 ckr vss vss nmos_lvt l=20n nfin=2
Npcap1y held1 cap1y vdd vdd pmos_lvt l=20n nfin=2
Ncap1y held1 cap1y cap1m3 vss nmos_lvt l=20n nfin=2
Ncap1c3 cap1m3 ckr vss vss nmos_lvt l=20n nfin=2
Nout1 count1 held1 vss vss nmos_lvt l=20n nfin=1
Npout1 count1 held1 vdd vdd pmos_lvt l=20n nfin=1
Nhold1 held1 count1 vss vss nmos_lvt l=40n nfin=1
Nphold1 held1 count1 vdd vdd pmos_lvt l=40n nfin=1
Npcap2d cap2m1 toggle2 vdd vdd pmos_lvt l=20n nfin=1
Npcap2c1 cap2x ckr cap2m1 vdd pmos_lvt l=20n nfin=2
Ncap2d cap2x toggle2 vss vss nmos_lvt l=20n nfin=1
Npcap2c2 cap2y ckr vdd vdd pmos_lvt l=20n nfin=2
Ncap2x cap2y cap2x cap2m2 vss nmos_lvt l=20n nfin=2
Ncap2c2 cap2m2 ckr vss vss nmos_lvt l=20n nfin=2
Npcap2y held2 cap2y vdd vdd pmos_lvt l=20n nfin=2
Ncap2y held2 cap2y cap2m3 vss nmos_lvt l=20n nfin=2
Ncap2c3 cap2m3 ckr vss vss nmos_lvt l=20n nfin=2
Nout2 count2 held2 vss vss nmos_lvt l=20n nfin=1
Npout2 count2 held2 vdd vdd pmos_lvt l=20n nfin=1
Nhold2 held2 count2 vss vss nmos_lvt l=40n nfin=1
Nphold2 held2 count2 vdd vdd pmos_lvt l=40n nfin=1
Npcap3d cap3m1 toggle3 vdd vdd pmos_lvt l=20n nfin=1
Npcap3c1 cap3x ckr cap3m1 vdd pmos_lvt l=20n nfin=2
Ncap3d cap3x toggle3 vss vss nmos_lvt l=20n nfin=1
Npcap3c2 cap3y ckr vdd vdd pmos_lvt l=20n nfin=2
Ncap3x cap3y cap3x cap3m2 vss nmos_lvt l=20n nfin=2
Ncap3c2 cap3m2 ckr vss vss nmos_lvt l=20n nfin=2
Npcap3y held3 cap3y vdd vdd pmos_lvt l=20n nfin=2
Ncap3y held3 cap3y cap3m3 vss nmos_lvt l=20n nfin=2
Ncap3c3 cap3m3 ckr vss vss nmos_lvt l=20n nfin=2
Nout3 count3 held3 vss vss nmos_lvt l=20n nfin=1
Npout3 count3 held3 vdd vdd pmos_lvt l=20n nfin=1
Nhold3 held3 count3 vss vss nmos_lvt l=40n nfin=1
Nphold3 held3 count3 vdd vdd pmos_lvt l=40n nfin=1
Npcap4d cap4m1 toggle4 vdd vdd pmos_lvt l=20n nfin=1
Npcap4c1 cap4x ckr cap4m1 vdd pmos_lvt l=20n nfin=2
Ncap4d cap4x toggle4 vss vss nmos_lvt l=20n nfin=1
Npcap4c2 cap4y ckr vdd vdd pmos_lvt l=20n nfin=2
Ncap4x cap4y cap4x cap4m2 vss nmos_lvt l=20n nfin=2
Ncap4c2 cap4m2 ckr vss vss nmos_lvt l=20n nfin=2
Npcap4y held4 cap4y vdd vdd pmos_lvt l=20n nfin=2
Ncap4y held4 cap4y cap4m3 vss nmos_lvt l=20n nfin=2
Ncap4c3 cap4m3 ckr vss vss nmos_lvt l=20n nfin=2
Nout4 count4 held4 vss vss nmos_lvt l=20n nfin=1
Npout4 count4 held4 vdd vdd pmos_lvt l=20n nfin=1
Nhold4 held4 count4 vss vss nmos_lvt l=40n nfin=1
Nphold4 held4 count4 vdd vdd pmos_lvt l=40n nfin=1

* WIRE LOAD
Cwckvb ckvb vss {wire_cap}
Cwbit0m1 bit0m1 vss {wire_cap}
Cwbit0x bit0x vss {wire_cap}
Cwbit0y bit0y vss {wire_cap}
Cwbit0m2 bit0m2 vss {wire_cap}
Cwbit0m3 bit0m3 vss {wire_cap}
Cwtoggle0 toggle0 vss {wire_cap}
Cwcarry0 carry0 vss {wire_cap}
Cwbit1m1 bit1m1 vss {wire_cap}
Cwbit1x bit1x vss {wire_cap}
Cwbit1y bit1y vss {wire_cap}
Cwbit1m2 bit1m2 vss {wire_cap}
Cwbit1m3 bit1m3 vss {wire_cap}
Cwtoggle1 toggle1 vss {wire_cap}
Cwcarry1 carry1 vss {wire_cap}
Cwbit2m1 bit2m1 vss {wire_cap}
Cwbit2x bit2x vss {wire_cap}
Cwbit2y bit2y vss {wire_cap}
Cwbit2m2 bit2m2 vss {wire_cap}
Cwbit2m3 bit2m3 vss {wire_cap}
Cwtoggle2 toggle2 vss {wire_cap}
Cwcarry2 carry2 vss {wire_cap}
Cwbit3m1 bit3m1 vss {wire_cap}
Cwbit3x bit3x vss {wire_cap}
Cwbit3y bit3y vss {wire_cap}
Cwbit3m2 bit3m2 vss {wire_cap}
Cwbit3m3 bit3m3 vss {wire_cap}
Cwtoggle3 toggle3 vss {wire_cap}
Cwcarry3 carry3 vss {wire_cap}
Cwbit4m1 bit4m1 vss {wire_cap}
Cwbit4x bit4x vss {wire_cap}
Cwbit4y bit4y vss {wire_cap}
Cwbit4m2 bit4m2 vss {wire_cap}
Cwbit4m3 bit4m3 vss {wire_cap}
Cwtoggle4 toggle4 vss {wire_cap}
Cwcarry4 carry4 vss {wire_cap}
Cwcap0m1 cap0m1 vss {wire_cap}
Cwcap0x cap0x vss {wire_cap}
Cwcap0y cap0y vss {wire_cap}
Cwcap0m2 cap0m2 vss {wire_cap}
Cwcap0m3 cap0m3 vss {wire_cap}
Cwheld0 held0 vss {wire_cap}
Cwcap1m1 cap1m1 vss {wire_cap}
Cwcap1x cap1x vss {wire_cap}
Cwcap1y cap1y vss {wire_cap}
Cwcap1m2 cap1m2 vss {wire_cap}
Cwcap1m3 cap1m3 vss {wire_cap}
Cwheld1 held1 vss {wire_cap}
Cwcap2m1 cap2m1 vss {wire_cap}
Cwcap2x cap2x vss {wire_cap}
Cwcap2y cap2y vss {wire_cap}
Cwcap2m2 cap2m2 vss {wire_cap}
Cwcap2m3 cap2m3 vss {wire_cap}
Cwheld2 held2 vss {wire_cap}
Cwcap3m1 cap3m1 vss {wire_cap}
Cwcap3x cap3x vss {wire_cap}
Cwcap3y cap3y vss {wire_cap}
Cwcap3m2 cap3m2 vss {wire_cap}
Cwcap3m3 cap3m3 vss {wire_cap}
Cwheld3 held3 vss {wire_cap}
Cwcap4m1 cap4m1 vss {wire_cap}
Cwcap4x cap4x vss {wire_cap}
Cwcap4y cap4y vss {wire_cap}
Cwcap4m2 cap4m2 vss {wire_cap}
Cwcap4m3 cap4m3 vss {wire_cap}
Cwheld4 held4 vss {wire_cap}
.ends
