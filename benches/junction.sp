* drain junction capacitance of nmos_lvt against its instance geometry at tt
* Run from benches/ with an .spiceinit that sets num_threads=1 and loads the BSIM-CMG OSDI model.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25

* DEVICES
* Every device shares drain, gate and source, and each has its own bulk source, so the current in
* that source is its drain junction alone.
Vdrain d 0 dc 0.35 ac 1
Vgate g 0 0
Vsource s 0 0
Vbulk_plain bulk_plain 0 0
Vbulk_area bulk_area 0 0
Vbulk_perimeter bulk_perimeter 0 0
Vbulk_both bulk_both 0 0
Vbulk_fins bulk_fins 0 0
Nplain d g s bulk_plain nmos_lvt l=20n nfin=4
Narea d g s bulk_area nmos_lvt l=20n nfin=4 adej=1e-14
Nperimeter d g s bulk_perimeter nmos_lvt l=20n nfin=4 pdej=1e-6
Nboth d g s bulk_both nmos_lvt l=20n nfin=4 asej=1e-14 adej=1e-14 psej=1e-6 pdej=1e-6
Nfins d g s bulk_fins nmos_lvt l=20n nfin=8 asej=1e-14 adej=1e-14 psej=1e-6 pdej=1e-6

.control
let omega = 2*pi*1e9
ac lin 1 1e9 1e9
let plain = imag(i(vbulk_plain))/omega
let area = imag(i(vbulk_area))/omega
let perimeter = imag(i(vbulk_perimeter))/omega
let both = imag(i(vbulk_both))/omega
let fins = imag(i(vbulk_fins))/omega
let gate_drain = imag(i(vgate))/omega
print plain area perimeter both fins gate_drain
alter vdrain dc=0
ac lin 1 1e9 1e9
let both_zero_bias = imag(i(vbulk_both))/omega
print both_zero_bias
.endc
.end
