* loaded three-stage nor bench at ss
* Run from benches/ with an .spiceinit that sets num_threads=1 and loads the BSIM-CMG OSDI model.
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.include ../spice/nor_stage.sp
.include ../spice/nor_interp.sp
.include ../spice/bias_mirror.sp
.temp 125
.option method=trap
.param vdd=0.665 wire_cap=0.15f wire_scale=1.0 cap_scale=1.2 res_scale=1.2
.param word=46 cap_unit=0.55f prop_unit=0.19f

* SUPPLIES, BIAS AND WEIGHTS
* Fastest setting: interpolating weight at vtop, main weight at vfloor (I = 127). The weight strings
* (1 kohm together) close the divider of the bias.
Vdd vdd 0 {vdd}
Vbypass bypass 0 0
xbias vbp vtop vfloor bypass vdd 0 bias_mirror
Rstrings vtop vfloor {1k*res_scale}
Rw_main vw_main vfloor 1
Rw_int vw_int vtop 1
Vcap0 cap0 0 {vdd*(floor(word/1)-2*floor(word/2))}
Vcap1 cap1 0 {vdd*(floor(word/2)-2*floor(word/4))}
Vcap2 cap2 0 {vdd*(floor(word/4)-2*floor(word/8))}
Vcap3 cap3 0 {vdd*(floor(word/8)-2*floor(word/16))}
Vcap4 cap4 0 {vdd*(floor(word/16)-2*floor(word/32))}
Vcap5 cap5 0 {vdd*(floor(word/32)-2*floor(word/64))}
Vcap6 cap6 0 {vdd*(floor(word/64)-2*floor(word/128))}
Vcap7 cap7 0 {vdd*(floor(word/128)-2*floor(word/256))}
Vcap_b0 cap_b0 0 {vdd-vdd*(floor(word/1)-2*floor(word/2))}
Vcap_b1 cap_b1 0 {vdd-vdd*(floor(word/2)-2*floor(word/4))}
Vcap_b2 cap_b2 0 {vdd-vdd*(floor(word/4)-2*floor(word/8))}
Vcap_b3 cap_b3 0 {vdd-vdd*(floor(word/8)-2*floor(word/16))}
Vcap_b4 cap_b4 0 {vdd-vdd*(floor(word/16)-2*floor(word/32))}
Vcap_b5 cap_b5 0 {vdd-vdd*(floor(word/32)-2*floor(word/64))}
Vcap_b6 cap_b6 0 {vdd-vdd*(floor(word/64)-2*floor(word/128))}
Vcap_b7 cap_b7 0 {vdd-vdd*(floor(word/128)-2*floor(word/256))}

* FIXED NODE LOAD
* Wire, two sampler inputs, an out_buffer input, the off hold device, an in_int gate and two off
* proportional switches with their unit loads.
.subckt fixed_load node vdd vss
Cwire node vss {wire_cap*wire_scale}
Nsample_p vss node vss vss nmos_lvt l=20n nfin=2
Nsample_n vss node vss vss nmos_lvt l=20n nfin=2
Nbuffer_p buffer node vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_n buffer node vss vss nmos_lvt l=20n nfin=2
Nbuffer_load vss buffer vss vss nmos_lvt l=20n nfin=12
Cbuffer buffer vss {wire_cap}
Nhold node vss vss vss nmos_lvt l=20n nfin=16
Nint_gate vss node vss vss nmos_lvt l=40n nfin=14
Nprop0 node vss prop0 vss nmos_lvt l=20n nfin=2
Cprop0 prop0 vss {prop_unit*cap_scale}
Cwire_prop0 prop0 vss {wire_cap}
Nprop1 node vss prop1 vss nmos_lvt l=20n nfin=2
Cprop1 prop1 vss {prop_unit*cap_scale}
Cwire_prop1 prop1 vss {wire_cap}
.ends

* CAPACITOR BANK
* Transmission gates with a hold-off device, as in dco_ring.
.subckt bank_bit node on off vdd vss cap=1f fins=1
Nn node on b vss nmos_lvt l=20n nfin={fins}
Np node off b vdd pmos_lvt l=20n nfin={fins}
Nrest b off vss vss nmos_lvt l=20n nfin=1
Cb b vss {cap*cap_scale}
Cw b vss {wire_cap*wire_scale}
.ends
.subckt bank node cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap_b0 cap_b1 cap_b2 cap_b3 cap_b4 cap_b5 cap_b6 cap_b7 vdd vss
x0 node cap0 cap_b0 vdd vss bank_bit cap={1*cap_unit} fins=1
x1 node cap1 cap_b1 vdd vss bank_bit cap={2*cap_unit} fins=1
x2 node cap2 cap_b2 vdd vss bank_bit cap={4*cap_unit} fins=1
x3 node cap3 cap_b3 vdd vss bank_bit cap={8*cap_unit} fins=2
x4 node cap4 cap_b4 vdd vss bank_bit cap={16*cap_unit} fins=4
x5 node cap5 cap_b5 vdd vss bank_bit cap={32*cap_unit} fins=8
x6 node cap6 cap_b6 vdd vss bank_bit cap={64*cap_unit} fins=16
x7 node cap7 cap_b7 vdd vss bank_bit cap={128*cap_unit} fins=32
.ends

* FULL RING NODE LOAD
* The interpolating gate drives the 14-fin in_int of a later stage.
.subckt node_load node vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap_b0 cap_b1 cap_b2 cap_b3 cap_b4 cap_b5 cap_b6 cap_b7 vdd vss
xinterp node int vbp vdd vss nor_interp
Nint_load vss int vss vss nmos_lvt l=40n nfin=14
Cwire_int int vss {wire_cap*wire_scale}
xfixed node vdd vss fixed_load
xbank node cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap_b0 cap_b1 cap_b2 cap_b3 cap_b4 cap_b5 cap_b6 cap_b7 vdd vss bank
.ends

* STAGES
* Two shaping stages give the measured stages ring-like slews. Inputs are shorted as in a plain stage.
Vin in 0 pulse(0 {vdd} 20p 10p 10p 390p 800p)
xshape0 in in shape0 vbp vw_main vw_int vdd 0 nor_stage
xshape1 shape0 shape0 a vbp vw_main vw_int vdd 0 nor_stage
xstage1 a a b vbp vw_main vw_int vdd 0 nor_stage
xstage2 b b c vbp vw_main vw_int vdd 0 nor_stage
xstage3 c c d vbp vw_main vw_int vdd 0 nor_stage
xload_a a vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap_b0 cap_b1 cap_b2 cap_b3 cap_b4 cap_b5 cap_b6 cap_b7 vdd 0 node_load
xload_b b vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap_b0 cap_b1 cap_b2 cap_b3 cap_b4 cap_b5 cap_b6 cap_b7 vdd 0 node_load
xload_c c vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap_b0 cap_b1 cap_b2 cap_b3 cap_b4 cap_b5 cap_b6 cap_b7 vdd 0 node_load
xload_d d vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap_b0 cap_b1 cap_b2 cap_b3 cap_b4 cap_b5 cap_b6 cap_b7 vdd 0 node_load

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
xload_total total vbp cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap_b0 cap_b1 cap_b2 cap_b3 cap_b4 cap_b5 cap_b6 cap_b7 vdd 0 node_load
xfixed_only fixed vdd 0 fixed_load
xbank_only fixed vdd 0 bank_off
.subckt bank_off node vdd vss
xbank node vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vdd vdd vss bank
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
print stage_delay_ps node_total_ff node_fixed_ff fixed_share_pct v(vbp)
quit
.endc
.end
