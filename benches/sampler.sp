sample_flop decision against input difference
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/sample_flop.sp
.param res_scale=1.0 cap_scale=1.0 wire_cap=0.15f wire_scale=1.0
.param vsup=0.7 vcm=0.23 rsource=2k
.temp 25
.option method=trap

* SUPPLY
Vdd vdd 0 {vsup}

* INPUTS
* 100 mV steps for clk-to-q, then a 2 mV per cycle ramp from -30 mV to +30 mV for the threshold
Vdiff diff 0 pwl(0 -0.1 3n -0.1 3.05n 0.1 4.5n 0.1 4.55n -0.1 6n -0.1 6.05n -0.03 36n 0.03)
Bp inpsrc 0 v = {vcm} + v(diff)/2
Bn innsrc 0 v = {vcm} - v(diff)/2
Rp inpsrc inp {rsource*res_scale} $ ring node output resistance
Rn innsrc inn {rsource*res_scale}
Cp inp 0 {1.7f*cap_scale}
Cn inn 0 {1.7f*cap_scale}

* CLOCK DRIVE
Vclk clksrc 0 pulse({vsup} 0 0.45n 15p 15p 0.485n 1n)
Xclkdrv clksrc clk vdd 0 bench_inverter nfin=8

* DEVICE UNDER TEST AND LOAD
Xflop inp inn clk q vdd 0 sample_flop
Cq q 0 1f $ bridge input and wire

.subckt bench_inverter a y vdd vss nfin=2
Nn y a vss vss nmos_lvt l=20n nfin={nfin}
Np y a vdd vdd pmos_lvt l=20n nfin={nfin}
.ends

.tran 1p 37n uic
.control
run
* CLOCK TO Q AT 100 MV
meas tran clk_to_q_rise trig v(clk) val=0.35 rise=4 targ v(q) val=0.35 rise=1
meas tran clk_to_q_fall trig v(clk) val=0.35 rise=6 targ v(q) val=0.35 fall=1
* THRESHOLD
meas tran tflip when v(q)=0.35 rise=2
meas tran dv_flip find v(diff) when v(q)=0.35 rise=2
let kclk = floor((tflip - 0.45e-9)/1e-9) + 1
meas tran tclk_flip when v(clk)=0.35 rise=$&kclk
let clk_to_q_small = tflip - tclk_flip
let offset_mv = 1000*dv_flip
print offset_mv clk_to_q_small
.endc
.end
