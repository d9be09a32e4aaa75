.subckt nor_stage in_main in_int out vbp vw_main vw_int vdd vss

* LOAD
Nload out vbp vdd vdd pmos_lvt l=40n nfin=48 $ about 0.45 mA at tt, 3 mW of ring power; 2x length for flicker noise

* MAIN BRANCH
Nmain out in_main main vss nmos_lvt l=40n nfin=40 $ about 2.2x the load current, which brings the fall slope near the rise
Nweight_main main vw_main vss vss nmos_lvt l=40n nfin=160 $ 4x the input, so the branch is input-limited and f barely follows vw_main

* INTERPOLATING BRANCH
Nint out in_int int vss nmos_lvt l=40n nfin=14 $ 0.35 to 0.52 of the load from vfloor to vtop, so it never switches the stage alone
Nweight_int int vw_int vss vss nmos_lvt l=40n nfin=14 $ 1:1 with its input, so vw_int sets the branch current

Cmain main vss {wire_cap*wire_scale}
Cint int vss {wire_cap*wire_scale}
.ends
