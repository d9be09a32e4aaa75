* bias_mirror output noise at tt
* Run from benches/ with an .spiceinit that sets num_threads=1 and loads the BSIM-CMG OSDI model.
* The default sparse solver is used because KLU breaks .noise.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/bias_mirror.sp
.temp 25
.option method=trap itl1=1000
.param vdd=0.7 wire_cap=0.15f wire_scale=1.0 cap_scale=1.0 res_scale=1.0

* SUPPLY AND BYPASS
* The bypass is open, as in closed loop.
Vdd vdd 0 dc {vdd} ac 1
Vbypass bypass 0 0
xbias vbp vtop vfloor bypass vdd 0 bias_mirror

* RING LOADS
* The gates of the nine 48-fin stage loads and seven 24-fin interpolating loads, drains at mid-swing, so
* their gate leakage flows through the filter resistor.
Vmid mid 0 {vdd/2}
Nloads mid vbp vdd vdd pmos_lvt l=40n nfin=600

* WEIGHT STRINGS
Rstrings vtop vfloor {1k*res_scale}

.control
op
print v(vbp) v(vtop) v(vfloor) i(vmid)
noise v(vbp) Vdd dec 20 1k 1g
setplot noise1
* With 20 points a decade from 1 kHz, indices 40, 60, 80 and 100 fall on 100 kHz, 1, 10 and 100 MHz.
print frequency[40] onoise_spectrum[40] onoise_spectrum[60] onoise_spectrum[80] onoise_spectrum[100]
wrdata bias_noise.txt onoise_spectrum
quit
.endc
.end
