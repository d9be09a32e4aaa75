* one 40 nm device against two stacked 20 nm devices at tt
* Run from benches/ with an .spiceinit that sets num_threads=1 and loads the BSIM-CMG OSDI model.
* The default sparse solver is used because KLU breaks .noise.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.option sparse
.param vdd=0.7 vbp=0.209

* BIASES
* The stage load at the ring's vbp and the main input fully on, each drain held at mid-supply by a
* source whose current is sensed as a voltage.
Vdd vdd 0 {vdd}
Vbp vbp 0 {vbp}
Vnoise_input noise_input 0 dc 0 ac 1
Rnoise_input noise_input 0 1k

* PMOS LOAD
Nload_long dl_long vbp vdd vdd pmos_lvt l=40n nfin=48
Vhold_load_long dl_long 0 {vdd/2}
Hsense_load_long sense_load_long 0 Vhold_load_long 1
Nload_top load_mid vbp vdd vdd pmos_lvt l=20n nfin=48
Nload_bottom dl_stack vbp load_mid vdd pmos_lvt l=20n nfin=48
Vhold_load_stack dl_stack 0 {vdd/2}
Hsense_load_stack sense_load_stack 0 Vhold_load_stack 1

* NMOS MAIN INPUT
Nmain_long dm_long vdd 0 0 nmos_lvt l=40n nfin=40
Vhold_main_long dm_long 0 {vdd/2}
Hsense_main_long sense_main_long 0 Vhold_main_long 1
Nmain_top dm_stack vdd main_mid 0 nmos_lvt l=20n nfin=40
Nmain_bottom main_mid vdd 0 0 nmos_lvt l=20n nfin=40
Vhold_main_stack dm_stack 0 {vdd/2}
Hsense_main_stack sense_main_stack 0 Vhold_main_stack 1

* GATE CAPACITANCE
* An AC source on each gate net alone, the drains at mid-supply, reads the gate's capacitance at 1 GHz.
Vgate_long g_long 0 dc {vdd} ac 1
Ngate_long dg_long g_long 0 0 nmos_lvt l=40n nfin=40
Vdrain_long dg_long 0 {vdd/2}
Vgate_stack g_stack 0 dc {vdd} ac 1
Ngate_top dg_stack g_stack gate_mid 0 nmos_lvt l=20n nfin=40
Ngate_bottom gate_mid g_stack 0 0 nmos_lvt l=20n nfin=40
Vdrain_stack dg_stack 0 {vdd/2}

.control
op
let load_long = -i(Vhold_load_long)
let load_stack = -i(Vhold_load_stack)
let main_long = i(Vhold_main_long)
let main_stack = i(Vhold_main_stack)
print load_long load_stack main_long main_stack
ac lin 1 1g 1g
let gate_long = abs(i(Vgate_long))/(2*pi*1e9)
let gate_stack = abs(i(Vgate_stack))/(2*pi*1e9)
print gate_long gate_stack
noise v(sense_load_long) Vnoise_input lin 2 100k 100.1meg
print noise1.onoise_spectrum
noise v(sense_load_stack) Vnoise_input lin 2 100k 100.1meg
print noise3.onoise_spectrum
noise v(sense_main_long) Vnoise_input lin 2 100k 100.1meg
print noise5.onoise_spectrum
noise v(sense_main_stack) Vnoise_input lin 2 100k 100.1meg
print noise7.onoise_spectrum
quit
.endc
.end
