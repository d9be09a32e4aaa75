* caiven_cosim in d_cosim with Icarus: port order, inversion and reset release
.model logic d_cosim simulation="ivlng" sim_args=["caiven_cosim.vvp"] delay=10p
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p

vclk clk_ref 0 pulse(0 0.7 2n 10p 10p 1.99n 4n)
vrst rst_n 0 pwl(0 0 9n 0 9.01n 0.7)
vlow low 0 0
vhigh high 0 0.7

* align = 0 from ground as in benches/loop_deck.py, state = 101010101 (e = 0), count = 0
aadc [clk_ref rst_n 0 high low high low high low high low high low low low low low]
+ [d_clk d_rst d_align s8 s7 s6 s5 s4 s3 s2 s1 s0 c4 c3 c2 c1 c0] to_digital

alogic [d_clk d_rst d_align s8 s7 s6 s5 s4 s3 s2 s1 s0 c4 c3 c2 c1 c0]
+ [pad3 pad2 pad1 pad0 q_bypass q_range1 q_range0 q_ring q_cap7 q_cap6 q_cap5 q_cap4 q_cap3 q_cap2 q_cap1 q_cap0
+  q_wint6 q_wint5 q_wint4 q_wint3 q_wint2 q_wint1 q_wint0
+  q_wmain6 q_wmain5 q_wmain4 q_wmain3 q_wmain2 q_wmain1 q_wmain0 q_prop14 q_prop13]
+ [q_prop12 q_prop11 q_prop10 q_prop9 q_prop8 q_prop7
+  q_prop6 q_prop5 q_prop4 q_prop3 q_prop2 q_prop1 q_prop0
+  q_bubble q_clamp q_rail q_locked q_fcw_error
+  q_p13 q_p12 q_p11 q_p10 q_p9 q_p8 q_p7 q_p6 q_p5 q_p4 q_p3 q_p2 q_p1 q_p0] logic

adac [q_bypass q_range1 q_range0 q_ring q_wint6 q_wint5 q_wint4 q_wint3 q_wint2 q_wint1 q_wint0 q_wmain0 q_prop7 q_prop6 q_fcw_error]
+ [bypass range1 range0 ring wint6 wint5 wint4 wint3 wint2 wint1 wint0 wmain0 prop7 prop6 fcw_error] to_analog

.control
tran 10p 20n
meas tran ring_held find v(ring) at=5n
meas tran ring_released find v(ring) at=19n
meas tran ring_edge when v(ring)=0.35 fall=1
meas tran bypass_held find v(bypass) at=5n
meas tran bypass_open find v(bypass) at=19n
meas tran range1 find v(range1) at=5n
meas tran range0 find v(range0) at=5n
meas tran wint6 find v(wint6) at=5n
meas tran wint5 find v(wint5) at=5n
meas tran wint4 find v(wint4) at=5n
meas tran wint3 find v(wint3) at=5n
meas tran wint2 find v(wint2) at=5n
meas tran wint1 find v(wint1) at=5n
meas tran wint0 find v(wint0) at=5n
meas tran wmain0 find v(wmain0) at=5n
meas tran prop7 find v(prop7) at=5n
meas tran prop6 find v(prop6) at=5n
meas tran fcw_error find v(fcw_error) at=19n
.endc
.end
