out_buffer duty and delay on a ring node
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ring_stand_in.sp
.include ../spice/out_buffer.sp
.include ../spice/ref_retime.sp
.include ../spice/phase_counter.sp
.param res_scale=1.0 cap_scale=1.0 wire_cap=0.15f wire_scale=1.0
.param vsup=0.7 vbias=0.17
.temp 25
.option method=trap

* SUPPLY
Vdd vdd 0 {vsup}
Vbp vbp 0 {vbias}

* RING
Xring n0 n1 n2 n3 n4 n5 n6 n7 n8 vbp vdd 0 ring_stand_in
.ic v(n0)={vsup} v(n1)=0 v(n2)={vsup} v(n3)=0 v(n4)={vsup} v(n5)=0 v(n6)={vsup} v(n7)=0 v(n8)=0

* DEVICE UNDER TEST
Xbuffer n0 n1 n7 n8 ckv vdd 0 out_buffer

* NODE DUMMIES
* the nodes that the buffer does not load carry its 2:2 input, as in the ring
Xdummy2 n2 d2 vdd 0 bench_inverter
Xdummy3 n3 d3 vdd 0 bench_inverter
Xdummy4 n4 d4 vdd 0 bench_inverter
Xdummy5 n5 d5 vdd 0 bench_inverter
Xdummy6 n6 d6 vdd 0 bench_inverter

* CLOCK ROOT LOAD
Cclkroot ckv 0 {20f*cap_scale}
Vref refsrc 0 pulse({vsup} 0 0.5n 20p 20p 1.98n 4n)
Xrefdrv refsrc ref_in vdd 0 bench_inverter
Xretime ref_in ckv fref_s ckr clk_ref vdd 0 ref_retime
Xcounter ckv ckr c0 c1 c2 c3 c4 vdd 0 phase_counter

.subckt bench_inverter a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends

.tran 0.5p 4n uic
.control
run
* PERIOD AND DUTY
meas tran tr1 when v(ckv)=0.35 rise=4
meas tran tr2 when v(ckv)=0.35 rise=8
meas tran tf1 when v(ckv)=0.35 fall=1 from=$&tr1
let period = (tr2 - tr1)/4
let fghz = 1e-9/period
let duty_pct = 100*(tf1 - tr1)/period
print period fghz duty_pct

* DELAY FROM N0
meas tran tnr when v(n0)=0.35 rise=5
meas tran tor when v(ckv)=0.35 rise=1 from=$&tnr
meas tran tnf when v(n0)=0.35 fall=1 from=$&tnr
meas tran tof when v(ckv)=0.35 fall=1 from=$&tnf
let delay_rise = tor - tnr
let delay_fall = tof - tnf
let n0_duty_pct = 100*(tnf - tnr)/period
print delay_rise delay_fall n0_duty_pct
meas tran ckv_rise trig v(ckv) val=0.14 rise=6 targ v(ckv) val=0.56 rise=6
meas tran ckv_fall trig v(ckv) val=0.56 fall=6 targ v(ckv) val=0.14 fall=6
.endc
.end
