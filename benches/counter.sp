phase counter at DCO rate with ckr from ref_retime
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/ref_retime.sp
.include ../spice/phase_counter.sp
.include ../spice/sample_flop.sp
.include ../spice/tdc_sampler.sp
.param res_scale=1.0 cap_scale=1.0 wire_cap=0.15f wire_scale=1.0
.param vsup=0.7 fckv=3.0e9 tckv={1/fckv} tref=4n
.temp 25
.option method=trap

* SUPPLY
Vdd vdd 0 {vsup}

* CKV DRIVE
* pulse through two kit inverters so ckv has the edges of the buffer output
Vckv ckvsrc 0 pulse(0 {vsup} 0.1n 10p 10p {tckv/2-10p} {tckv})
Xckv1 ckvsrc ckvmid vdd 0 bench_inverter nfin=8
Xckv2 ckvmid ckv vdd 0 bench_inverter nfin=54
Cclkroot ckv 0 {20f*cap_scale} $ tile clock root

* REFERENCE DRIVE
Vref refsrc 0 pulse({vsup} 0 0.517n 20p 20p {tref/2-20p} {tref})
Xrefdrv refsrc ref_in vdd 0 bench_inverter nfin=2

* DEVICE UNDER TEST
Xretime ref_in ckv fref_s ckr clk_ref vdd 0 ref_retime
Xcounter ckv ckr c0 c1 c2 c3 c4 vdd 0 phase_counter

* NEXT STAGES
* static ring levels keep the sampler load on fref_s without a ring
Xsampler hi lo hi lo hi lo hi lo lo fref_s s0 s1 s2 s3 s4 s5 s6 s7 s8 vdd 0 tdc_sampler
Vhi hi 0 {vsup}
Vlo lo 0 0

.subckt bench_inverter a y vdd vss nfin=2
Nn y a vss vss nmos_lvt l=20n nfin={nfin}
Np y a vdd vdd pmos_lvt l=20n nfin={nfin}
.ends

.tran 1p 13n uic
.control
run
* COUNT AT EACH REFERENCE EDGE
let k = 1
while k < 4
  meas tran tckr when v(ckr)=0.35 rise=$&k from=0.5n
  let tread = tckr + 1n
  meas tran b0 find v(c0) at=$&tread
  meas tran b1 find v(c1) at=$&tread
  meas tran b2 find v(c2) at=$&tread
  meas tran b3 find v(c3) at=$&tread
  meas tran b4 find v(c4) at=$&tread
  let count = (b0 gt 0.35) + 2*(b1 gt 0.35) + 4*(b2 gt 0.35) + 8*(b3 gt 0.35) + 16*(b4 gt 0.35)
  print k tckr count


  let k = k + 1
end
wrdata counter_wave.txt v(ckv) v(ckr) v(fref_s) v(c0) v(c1) v(c2) v(c3) v(c4) v(xcounter.toggle0) v(xcounter.toggle1) v(xcounter.toggle2) v(xcounter.toggle3) v(xcounter.toggle4)
.endc
.end
