* loaded three-stage nor bench at ss
* Run from benches/ with an .spiceinit that sets num_threads=1 and loads the BSIM-CMG OSDI model.
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.include ../spice/nor_stage.sp
.include ../spice/nor_interp.sp
.temp 125
.option method=trap
.param vdd=0.665 wire_cap=0.15f wire_scale=1.0 cap_scale=1.2 res_scale=1.2
.param vbp_bias=0.09 vtop=0.62 vfloor=0.47
.param word=41 cap_unit=1.1f prop_unit=0.19f

* SUPPLIES AND WEIGHTS
* Fastest setting: interpolating weight at vtop, main weight at vfloor (I = 127).
Vdd vdd 0 {vdd}
Vbp vbp 0 {vbp_bias}
Vw_main vw_main 0 {vfloor}
Vw_int vw_int 0 {vtop}
Vcap0 cap0 0 {vdd*(floor(word/1)-2*floor(word/2))}
Vcap1 cap1 0 {vdd*(floor(word/2)-2*floor(word/4))}
Vcap2 cap2 0 {vdd*(floor(word/4)-2*floor(word/8))}
Vcap3 cap3 0 {vdd*(floor(word/8)-2*floor(word/16))}
Vcap4 cap4 0 {vdd*(floor(word/16)-2*floor(word/32))}
Vcap5 cap5 0 {vdd*(floor(word/32)-2*floor(word/64))}
Vcap6 cap6 0 {vdd*(floor(word/64)-2*floor(word/128))}
Vcap7 cap7 0 {vdd*(floor(word/128)-2*floor(word/256))}

* FIXED NODE LOAD
* Wire, two sampler inputs, an out_buffer input, the off hold device and two off proportional units.
.subckt fixed_load node vdd vss
Cwire node vss {wire_cap*wire_scale}
Nsample_p vss node vss vss nmos_lvt l=20n nfin=2
Nsample_n vss node vss vss nmos_lvt l=20n nfin=2
Nbuffer_p buffer node vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_n buffer node vss vss nmos_lvt l=20n nfin=2
Nbuffer_load vss buffer vss vss nmos_lvt l=20n nfin=12
Cbuffer buffer vss {wire_cap}
Nhold node vss vss vss nmos_lvt l=20n nfin=16
Cprop0 node prop0 {prop_unit*cap_scale}
Nprop0 prop0 vss vss vss nmos_lvt l=20n nfin=1
Cwire_prop0 prop0 vss {wire_cap}
Cprop1 node prop1 {prop_unit*cap_scale}
Nprop1 prop1 vss vss vss nmos_lvt l=20n nfin=1
Cwire_prop1 prop1 vss {wire_cap}
.ends

* CAPACITOR BANK
.subckt bank node cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 vss
C0 node b0 {1*cap_unit*cap_scale}
N0 b0 cap0 vss vss nmos_lvt l=20n nfin=1
C1 node b1 {2*cap_unit*cap_scale}
N1 b1 cap1 vss vss nmos_lvt l=20n nfin=1
C2 node b2 {4*cap_unit*cap_scale}
N2 b2 cap2 vss vss nmos_lvt l=20n nfin=1
C3 node b3 {8*cap_unit*cap_scale}
N3 b3 cap3 vss vss nmos_lvt l=20n nfin=2
C4 node b4 {16*cap_unit*cap_scale}
N4 b4 cap4 vss vss nmos_lvt l=20n nfin=4
C5 node b5 {32*cap_unit*cap_scale}
N5 b5 cap5 vss vss nmos_lvt l=20n nfin=8
C6 node b6 {64*cap_unit*cap_scale}
N6 b6 cap6 vss vss nmos_lvt l=20n nfin=16
C7 node b7 {128*cap_unit*cap_scale}
N7 b7 cap7 vss vss nmos_lvt l=20n nfin=32
Cw0 b0 vss {wire_cap}
Cw1 b1 vss {wire_cap}
Cw2 b2 vss {wire_cap}
Cw3 b3 vss {wire_cap}
Cw4 b4 vss {wire_cap}
Cw5 b5 vss {wire_cap}
Cw6 b6 vss {wire_cap}
Cw7 b7 vss {wire_cap}
.ends

* FULL RING NODE LOAD
* The interpolating gate drives the 16-fin in_int of a later stage.
.subckt node_load node vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 vdd vss
xinterp node int vbp vdd vss nor_interp
Nint_load vss int vss vss nmos_lvt l=40n nfin=16
Cwire_int int vss {wire_cap*wire_scale}
xfixed node vdd vss fixed_load
xbank node cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 vss bank
.ends

* STAGES
* Two shaping stages give the measured stages ring-like slews. Inputs are shorted as in a plain stage.
Vin in 0 pulse(0 {vdd} 20p 10p 10p 390p 800p)
xshape0 in in shape0 vbp vw_main vw_int vdd 0 nor_stage
xshape1 shape0 shape0 a vbp vw_main vw_int vdd 0 nor_stage
xstage1 a a b vbp vw_main vw_int vdd 0 nor_stage
xstage2 b b c vbp vw_main vw_int vdd 0 nor_stage
xstage3 c c d vbp vw_main vw_int vdd 0 nor_stage
xload_a a vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 vdd 0 node_load
xload_b b vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 vdd 0 node_load
xload_c c vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 vdd 0 node_load
xload_d d vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 vdd 0 node_load

* NODE CAPACITANCE
* A 20 ps ramp on a copy of the node gives its charge. The total counts the driving stage's output,
* the next stage's gates and every load; the fixed part counts wire, sampler, dummies and off switches.
* The copy of the driving stage has its load turned off, so no static current reaches the charge.
Vramp_total total_drive 0 pwl(0 0 2.2n 0 2.22n {vdd})
Vramp_fixed fixed_drive 0 pwl(0 0 2.2n 0 2.22n {vdd})
Vsense_total total_drive total 0
Vsense_fixed fixed_drive fixed 0
xdrive_total 0 0 total vdd vw_main vw_int vdd 0 nor_stage
xnext_total total total next vbp vw_main vw_int vdd 0 nor_stage
Cnext next 0 5f
xload_total total vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 vdd 0 node_load
xfixed_only fixed vdd 0 fixed_load
xbank_only fixed cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 0 bank_off
.subckt bank_off node cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 vss
xbank node vss vss vss vss vss vss vss vss vss bank
.ends

.tran 0.25p 2.4n
.control
run
meas tran fall trig v(b) val=0.3325 rise=2 targ v(c) val=0.3325 fall=2
meas tran rise trig v(b) val=0.3325 fall=2 targ v(c) val=0.3325 rise=2
meas tran low_level min v(c) from=800p to=1.6n
meas tran charge_total integ i(Vsense_total) from=2.19n to=2.4n
meas tran charge_fixed integ i(Vsense_fixed) from=2.19n to=2.4n
let stage_delay_ps = (fall + rise) / 2 * 1e12
let node_total_ff = charge_total / 0.665 * 1e15
let node_fixed_ff = charge_fixed / 0.665 * 1e15
let fixed_share_pct = 100 * charge_fixed / charge_total
print stage_delay_ps node_total_ff node_fixed_ff fixed_share_pct
quit
.endc
.end
