* Weight DAC code step with the ring's gate load

Vsupply vdd 0 {vdd}
xbias vbp vtop vfloor vdd 0 bias_mirror

* CODES
* wint steps 63 -> 64 at 1 ns and back at 5 ns, wmain the other way, so every switch level changes.
* The logic drives the inverted value, so the sources carry the complement of each bit.
Vlow low 0 PWL(0 {vdd} 1n {vdd} 1.01n 0 5n 0 5.01n {vdd})
Vhigh high 0 PWL(0 0 1n 0 1.01n {vdd} 5n {vdd} 5.01n 0)
xdrive_int0 high wint0 vdd 0 logic_driver
xdrive_int1 high wint1 vdd 0 logic_driver
xdrive_int2 high wint2 vdd 0 logic_driver
xdrive_int3 high wint3 vdd 0 logic_driver
xdrive_int4 high wint4 vdd 0 logic_driver
xdrive_int5 high wint5 vdd 0 logic_driver
xdrive_int6 low wint6 vdd 0 logic_driver
xdrive_main0 low wmain0 vdd 0 logic_driver
xdrive_main1 low wmain1 vdd 0 logic_driver
xdrive_main2 low wmain2 vdd 0 logic_driver
xdrive_main3 low wmain3 vdd 0 logic_driver
xdrive_main4 low wmain4 vdd 0 logic_driver
xdrive_main5 low wmain5 vdd 0 logic_driver
xdrive_main6 high wmain6 vdd 0 logic_driver

* WEIGHTS
xdac_int wint0 wint1 wint2 wint3 wint4 wint5 wint6 vtop vfloor vw_int vdd 0 weight_dac
xdac_main wmain0 wmain1 wmain2 wmain3 wmain4 wmain5 wmain6 vtop vfloor vw_main vdd 0 weight_dac

* RING GATE LOAD
* Nine weight devices on each net (9 x 16 and 9 x 192 fins, l=40n), lumped into one device each
Nload_int 0 vw_int 0 0 nmos_lvt l=40n nfin=144
Nload_main 0 vw_main 0 0 nmos_lvt l=40n nfin=1728
Cwire_vw_int vw_int 0 {wire_cap}
Cwire_vw_main vw_main 0 {wire_cap}
Cwire_vtop vtop 0 {wire_cap}
Cwire_vfloor vfloor 0 {wire_cap}
Iprobe_int 0 vw_int dc 0 ac 0
Iprobe_main 0 vw_main dc 0 ac 0

.control
tran 10p 9n

* SETTLED LEVELS
meas tran int_before find v(vw_int) at=0.99n
meas tran int_after find v(vw_int) at=4.99n
meas tran int_back find v(vw_int) at=9n
meas tran main_before find v(vw_main) at=0.99n
meas tran main_after find v(vw_main) at=4.99n
meas tran main_back find v(vw_main) at=9n
meas tran top_before find v(vtop) at=0.99n
meas tran floor_before find v(vfloor) at=0.99n

* HALF-LSB SETTLING
let tolerance = (top_before - floor_before) / 256
let error_int_up = abs(v(vw_int) - int_after)
let error_int_down = abs(v(vw_int) - int_back)
let error_main_down = abs(v(vw_main) - main_after)
let error_main_up = abs(v(vw_main) - main_back)
meas tran cross_int_up when error_int_up=tolerance cross=last from=1n to=4.99n
meas tran cross_int_down when error_int_down=tolerance cross=last from=5n to=9n
meas tran cross_main_down when error_main_down=tolerance cross=last from=1n to=4.99n
meas tran cross_main_up when error_main_up=tolerance cross=last from=5n to=9n
let settle_int_up_ns = (cross_int_up - 1n) * 1e9
let settle_int_down_ns = (cross_int_down - 5n) * 1e9
let settle_main_down_ns = (cross_main_down - 1n) * 1e9
let settle_main_up_ns = (cross_main_up - 5n) * 1e9
print settle_int_up_ns settle_int_down_ns settle_main_down_ns settle_main_up_ns

* BIAS DISTURBANCE
let kick_top = abs(v(vtop) - top_before)
let kick_floor = abs(v(vfloor) - floor_before)
meas tran top_kick max kick_top from=1n to=9n
meas tran floor_kick max kick_floor from=1n to=9n
let kick_top_mv = top_kick * 1e3
let kick_floor_mv = floor_kick * 1e3
print kick_top_mv kick_floor_mv

* OUTPUT RESISTANCE
* At 1 MHz the gate load is over 800 kohm, so the impedance seen by a probe current is the switch path.
alter @iprobe_int[acmag]=1
ac lin 1 1meg 1meg
let rout_int_kohm = mag(v(vw_int)) / 1e3
print rout_int_kohm
alter @iprobe_int[acmag]=0
alter @iprobe_main[acmag]=1
ac lin 1 1meg 1meg
let rout_main_kohm = mag(v(vw_main)) / 1e3
print rout_main_kohm
.endc
