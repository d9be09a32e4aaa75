.subckt caiven_analog ref_in clk_out fref_s state0 state1 state2 state3 state4 state5 state6 state7 state8 count0 count1 count2 count3 count4 clk_ref align cap_b0 cap_b1 cap_b2 cap_b3 cap_b4 cap_b5 cap_b6 cap_b7 wint_b0 wint_b1 wint_b2 wint_b3 wint_b4 wint_b5 wint_b6 wmain_b0 wmain_b1 wmain_b2 wmain_b3 wmain_b4 wmain_b5 wmain_b6 prop_b0 prop_b1 prop_b2 prop_b3 prop_b4 prop_b5 prop_b6 prop_b7 prop_b8 prop_b9 prop_b10 prop_b11 prop_b12 prop_b13 prop_b14 range_b0 range_b1 bypass_b ring_en_b vdd vss

* LOGIC DRIVERS
xdrive_cap0 cap_b0 cap0 vdd vss logic_driver
xdrive_cap1 cap_b1 cap1 vdd vss logic_driver
xdrive_cap2 cap_b2 cap2 vdd vss logic_driver
xdrive_cap3 cap_b3 cap3 vdd vss logic_driver
xdrive_cap4 cap_b4 cap4 vdd vss logic_driver
xdrive_cap5 cap_b5 cap5 vdd vss logic_driver
xdrive_cap6 cap_b6 cap6 vdd vss logic_driver
xdrive_cap7 cap_b7 cap7 vdd vss logic_driver
xdrive_wint0 wint_b0 wint0 vdd vss logic_driver
xdrive_wint1 wint_b1 wint1 vdd vss logic_driver
xdrive_wint2 wint_b2 wint2 vdd vss logic_driver
xdrive_wint3 wint_b3 wint3 vdd vss logic_driver
xdrive_wint4 wint_b4 wint4 vdd vss logic_driver
xdrive_wint5 wint_b5 wint5 vdd vss logic_driver
xdrive_wint6 wint_b6 wint6 vdd vss logic_driver
xdrive_wmain0 wmain_b0 wmain0 vdd vss logic_driver
xdrive_wmain1 wmain_b1 wmain1 vdd vss logic_driver
xdrive_wmain2 wmain_b2 wmain2 vdd vss logic_driver
xdrive_wmain3 wmain_b3 wmain3 vdd vss logic_driver
xdrive_wmain4 wmain_b4 wmain4 vdd vss logic_driver
xdrive_wmain5 wmain_b5 wmain5 vdd vss logic_driver
xdrive_wmain6 wmain_b6 wmain6 vdd vss logic_driver
xdrive_prop0 prop_b0 prop0 vdd vss logic_driver
xdrive_prop1 prop_b1 prop1 vdd vss logic_driver
xdrive_prop2 prop_b2 prop2 vdd vss logic_driver
xdrive_prop3 prop_b3 prop3 vdd vss logic_driver
xdrive_prop4 prop_b4 prop4 vdd vss logic_driver
xdrive_prop5 prop_b5 prop5 vdd vss logic_driver
xdrive_prop6 prop_b6 prop6 vdd vss logic_driver
xdrive_prop7 prop_b7 prop7 vdd vss logic_driver
xdrive_prop8 prop_b8 prop8 vdd vss logic_driver
xdrive_prop9 prop_b9 prop9 vdd vss logic_driver
xdrive_prop10 prop_b10 prop10 vdd vss logic_driver
xdrive_prop11 prop_b11 prop11 vdd vss logic_driver
xdrive_prop12 prop_b12 prop12 vdd vss logic_driver
xdrive_prop13 prop_b13 prop13 vdd vss logic_driver
xdrive_prop14 prop_b14 prop14 vdd vss logic_driver
xdrive_range0 range_b0 range0 vdd vss logic_driver
xdrive_range1 range_b1 range1 vdd vss logic_driver
xdrive_bypass bypass_b bypass vdd vss logic_driver
xdrive_ring_en ring_en_b ring_en vdd vss logic_driver

* BIAS AND WEIGHTS
xbias vbp vtop vfloor bypass vdd vss bias_mirror
xdac_int wint0 wint1 wint2 wint3 wint4 wint5 wint6 vtop vfloor vw_int vdd vss weight_dac
xdac_main wmain0 wmain1 wmain2 wmain3 wmain4 wmain5 wmain6 vtop vfloor vw_main vdd vss weight_dac

* RING AND SAMPLER
xring n0 n1 n2 n3 n4 n5 n6 n7 n8 cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 prop8 prop9 prop10 prop11 prop12 prop13 prop14 range0 range1 ring_en vbp vw_main vw_int vdd vss dco_ring
xsampler n0 n1 n2 n3 n4 n5 n6 n7 n8 fref_s state0 state1 state2 state3 state4 state5 state6 state7 state8 vdd vss tdc_sampler

* CLOCK PATH
xbuffer n0 n1 n7 n8 clk_out vdd vss out_buffer
xretime ref_in clk_out fref_s ckr clk_ref vdd vss ref_retime
xcounter clk_out ckr count0 count1 count2 count3 count4 vdd vss phase_counter

* PHASE ALIGNMENT
xalign_path clk_out fref_s align vdd vss align_path

* WIRE LOADS
cwire_vtop vtop vss {wire_cap}
cwire_vfloor vfloor vss {wire_cap}
cwire_vbp vbp vss {wire_cap}
cwire_vw_int vw_int vss {wire_cap}
cwire_vw_main vw_main vss {wire_cap}
cwire_fref_s fref_s vss {wire_cap*wire_scale}
cwire_ckr ckr vss {wire_cap}
cwire_ring_en ring_en vss {wire_cap}
cwire_range0 range0 vss {wire_cap}
cwire_range1 range1 vss {wire_cap}
cwire_bypass bypass vss {wire_cap}
cwire_cap0 cap0 vss {wire_cap}
cwire_cap1 cap1 vss {wire_cap}
cwire_cap2 cap2 vss {wire_cap}
cwire_cap3 cap3 vss {wire_cap}
cwire_cap4 cap4 vss {wire_cap}
cwire_cap5 cap5 vss {wire_cap}
cwire_cap6 cap6 vss {wire_cap}
cwire_cap7 cap7 vss {wire_cap}
cwire_wint0 wint0 vss {wire_cap}
cwire_wint1 wint1 vss {wire_cap}
cwire_wint2 wint2 vss {wire_cap}
cwire_wint3 wint3 vss {wire_cap}
cwire_wint4 wint4 vss {wire_cap}
cwire_wint5 wint5 vss {wire_cap}
cwire_wint6 wint6 vss {wire_cap}
cwire_wmain0 wmain0 vss {wire_cap}
cwire_wmain1 wmain1 vss {wire_cap}
cwire_wmain2 wmain2 vss {wire_cap}
cwire_wmain3 wmain3 vss {wire_cap}
cwire_wmain4 wmain4 vss {wire_cap}
cwire_wmain5 wmain5 vss {wire_cap}
cwire_wmain6 wmain6 vss {wire_cap}
cwire_prop0 prop0 vss {wire_cap}
cwire_prop1 prop1 vss {wire_cap}
cwire_prop2 prop2 vss {wire_cap}
cwire_prop3 prop3 vss {wire_cap}
cwire_prop4 prop4 vss {wire_cap}
cwire_prop5 prop5 vss {wire_cap}
cwire_prop6 prop6 vss {wire_cap}
cwire_prop7 prop7 vss {wire_cap}
cwire_prop8 prop8 vss {wire_cap}
cwire_prop9 prop9 vss {wire_cap}
cwire_prop10 prop10 vss {wire_cap}
cwire_prop11 prop11 vss {wire_cap}
cwire_prop12 prop12 vss {wire_cap}
cwire_prop13 prop13 vss {wire_cap}
cwire_prop14 prop14 vss {wire_cap}
.ends

.subckt align_path clk_out fref_s align vdd vss

* MATCHED DELAY
* clk_out reaches the flop late by about the flop's own decision delay (18, 36 and 64 ps at ff, tt and
* ss), so that the lock point sits on the fref_s rise. The first inverter pulls down through a device
* biased at mid-supply, as the flop's input pair is, so the delay follows the flop's over the corners,
* and the eight-device leg trims it. Its bias has a divider of its own to keep the delay's kickback off
* vmid.
Ndelay_in late_b clk_out starve vss nmos_lvt l=20n nfin=1
Npdelay_in late_b clk_out vdd vdd pmos_lvt l=20n nfin=1
Nstarve starve vstarve vss vss nmos_lvt l=20n nfin=1
Ntrim0 starve vstarve trim0 vss nmos_lvt l=20n nfin=1
Ntrim1 trim0 vstarve trim1 vss nmos_lvt l=20n nfin=1
Ntrim2 trim1 vstarve trim2 vss nmos_lvt l=20n nfin=1
Ntrim3 trim2 vstarve trim3 vss nmos_lvt l=20n nfin=1
Ntrim4 trim3 vstarve trim4 vss nmos_lvt l=20n nfin=1
Ntrim5 trim4 vstarve trim5 vss nmos_lvt l=20n nfin=1
Ntrim6 trim5 vstarve trim6 vss nmos_lvt l=20n nfin=1
Ntrim7 trim6 vstarve vss vss nmos_lvt l=20n nfin=1
Ndelay_out late late_b vss vss nmos_lvt l=20n nfin=1
Npdelay_out late late_b vdd vdd pmos_lvt l=20n nfin=1
rstarve_high vdd vstarve {100k*res_scale}
rstarve_low vstarve vss {100k*res_scale}
cstarve vstarve vss {5f*cap_scale}

* FLOP
xalign late vmid fref_s align vdd vss sample_flop
rmid_high vdd vmid {100k*res_scale} $ 3.5 uA, ratio holds over corners
rmid_low vmid vss {100k*res_scale}
cmid vmid vss {5f*cap_scale} $ holds vmid against the flop's kickback

* WIRE LOADS
* The path sits beside the samplers, so its clk_out wires scale with theirs.
cwire_late_b late_b vss {wire_cap*wire_scale}
cwire_starve starve vss {wire_cap*wire_scale}
cwire_late late vss {wire_cap*wire_scale}
cwire_vstarve vstarve vss {wire_cap}
cwire_vmid vmid vss {wire_cap}
.ends
