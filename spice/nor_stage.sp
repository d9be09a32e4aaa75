.subckt nor_stage in_main in_int out vbp vw_main vw_int vdd vss

* LOAD
Nload out vbp vdd vdd pmos_lvt l=40n nfin=144 $ about 1.35 mA at tt, three times the first ring, to cut its thermal jitter at ss; 2x length for flicker noise

* MAIN BRANCH
Nmain out in_main main vss nmos_lvt l=40n nfin=120 $ about 2.2x the load current, which brings the fall slope near the rise
Nweight_main main vw_main vss vss nmos_lvt l=40n nfin=480 $ 4x the input, so the branch is input-limited and f barely follows vw_main

* INTERPOLATING BRANCH
Nint out in_int int vss nmos_lvt l=40n nfin=42 $ 0.35 to 0.52 of the load from vfloor to vtop, so it never switches the stage alone
Nweight_int int vw_int vss vss nmos_lvt l=40n nfin=42 $ 1:1 with its input, so vw_int sets the branch current

Cmain main vss {wire_cap*wire_scale}
Cint int vss {wire_cap*wire_scale}
.ends
