.subckt nor_stage in_main in_int out vbp vw_main vw_int vdd vss
* LOAD
Nload out vbp vdd vdd pmos_lvt l=40n nfin=48 $ about 0.47 mA at tt sets about 3 mW of ring power; 2x length for flicker noise

* MAIN BRANCH
Nmain out in_main main vss nmos_lvt l=40n nfin=48 $ equal to the load fins, so the low level stays under 0.17 V at ss
Nweight_main main vw_main vss vss nmos_lvt l=40n nfin=192 $ 4x the input, so the branch is input-limited above 0.45 V and f barely follows vw_main

* INTERPOLATING BRANCH
Nint out in_int int vss nmos_lvt l=40n nfin=16 $ a third of the main branch, so it can never switch the stage alone and the interpolation stays smooth
Nweight_int int vw_int vss vss nmos_lvt l=40n nfin=16 $ 1:1 with its input, so vw_int sets the branch current

Cmain main vss {wire_cap}
Cint int vss {wire_cap}
.ends
