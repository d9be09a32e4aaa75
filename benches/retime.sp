ref_retime decision instant against the ckv phase
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/ref_retime.sp
.include ../spice/phase_counter.sp
.include ../spice/sample_flop.sp
.include ../spice/tdc_sampler.sp
.param res_scale=1.0 cap_scale=1.0 wire_cap=0.15f wire_scale=1.0
.param vsup=0.7 tckv=333.33p phase=0
.temp 25
.option method=trap

* SUPPLY
Vdd vdd 0 {vsup}

* CKV DRIVE
Vckv ckvsrc 0 pulse(0 {vsup} {0.1n+phase} 10p 10p {tckv/2-10p} {tckv})
Xckv1 ckvsrc ckvmid vdd 0 bench_inverter nfin=8
Xckv2 ckvmid ckv vdd 0 bench_inverter nfin=54
Cclkroot ckv 0 {20f*cap_scale}

* REFERENCE DRIVE
Vref refsrc 0 pulse({vsup} 0 0.6n 20p 20p 1.98n 4n)
Xrefdrv refsrc ref_in vdd 0 bench_inverter nfin=2

* DEVICE UNDER TEST
Xretime ref_in ckv fref_s ckr clk_ref vdd 0 ref_retime
Xcounter ckv ckr c0 c1 c2 c3 c4 vdd 0 phase_counter

* NEXT STAGES
Xsampler hi lo hi lo hi lo hi lo lo fref_s s0 s1 s2 s3 s4 s5 s6 s7 s8 vdd 0 tdc_sampler
Vhi hi 0 {vsup}
Vlo lo 0 0

.subckt bench_inverter a y vdd vss nfin=2
Nn y a vss vss nmos_lvt l=20n nfin={nfin}
Np y a vdd vdd pmos_lvt l=20n nfin={nfin}
.ends

.control
* PHASE SWEEP
* ckv moves in steps across one period, ckr is timed and the count read after it
let start = 0
let step = 20p
let points = 17
let k = 0
while k < points
  let ph = start + k*step
  alterparam phase = $&ph
  reset
  tran 1p 1.8n uic
  meas tran tfref when v(fref_s)=0.35 rise=1
  meas tran tckr when v(ckr)=0.35 rise=1 from=$&tfref
  meas tran tedge when v(ckv)=0.35 fall=1 from=$&tfref
  let tread = tckr + 0.3n
  meas tran b0 find v(c0) at=$&tread
  meas tran b1 find v(c1) at=$&tread
  meas tran b2 find v(c2) at=$&tread
  meas tran b3 find v(c3) at=$&tread
  meas tran b4 find v(c4) at=$&tread
  let count = (b0 gt 0.35) + 2*(b1 gt 0.35) + 4*(b2 gt 0.35) + 8*(b3 gt 0.35) + 16*(b4 gt 0.35)
  let edge_after_fref = tedge - tfref
  let ckr_after_fref = tckr - tfref
  echo "point $&k phase $&ph edge_after_fref $&edge_after_fref ckr_after_fref $&ckr_after_fref count $&count"
  let k = k + 1
end
.endc
.end
