# DCO ring

The DCO is a 9-7 interpolative NOR ring after Portable design of ADPLL for TV applications (sections 3.2.2 to 3.2.4). Nine main stages form the ring n0 to n8, and stage i takes its main input from n[i-1]. Seven interpolating NOR gates each take the node four stages back and drive the interpolating input of a main stage, so every path through one of them is seven gates long against nine. Stages 0 and 4 have no interpolating gate and take their interpolating input from their own main input.

The frequency is set in two ways. An 8-bit binary capacitor bank on every main node selects one of 32 bands through a fixed table, and the integral code I shifts the balance between the two pull-down branches of every main stage (vw_int rises with I, vw_main falls). Fifteen proportional switches on the main nodes carry the proportional path, each with 1, 3 or 9 unit capacitors behind it as the range input selects.

| Port | Role |
|---|---|
| n0 ... n8 | main nodes, to the sampler (every node) and the out_buffer (n0, n1, n7 and n8) |
| cap0 ... cap7 | bank word, bit 0 first |
| prop0 ... prop14 | proportional switches, high connects the load |
| range0, range1 | thermometer range: both low 1 unit, range0 high 3 units, both high 9 units behind every switch |
| ring_en | low holds the ring |
| vbp | gate of the PMOS loads, from bias_mirror |
| vw_main, vw_int | weight voltages from the two weight_dac |
| vdd, vss | supply |

## Cells

Every stage is a ratioed NOR with a PMOS current-source load at vbp. The main input and the interpolating input each pull down through a series weight device. Every device except the switches and dummies uses twice the minimum length for lower flicker noise.

| Device | Fins | Length | Reason |
|---|---|---|---|
| nor_stage load | 144 | 40 nm | about 1.35 mA at tt, for a thermal jitter at ss within the jitter row |
| nor_stage main input | 120 | 40 nm | 2.1 to 2.3 times the load current, so the fall is not much faster than the rise |
| nor_stage main weight | 480 | 40 nm | four times the input, so the branch is input-limited and hardly follows vw_main |
| nor_stage interpolating input and weight | 42 each | 40 nm | 0.35 (vfloor) to 0.52 (vtop) of the load current |
| nor_interp load, input, tied-off input | 72 each | 40 nm | drives one 42-fin gate |

The ring has three times the fins and bank capacitance of its first sizing at the same frequency, because its thermal noise set the random jitter at ss (doc/jitter.md). Every stage, interpolating gate, input dummy, bank gate, bank capacitor, bank complement and hold device was scaled. The wires, the sampler inputs, the out_buffer and its dummies and the proportional switches were not, so the fixed share of a node falls from about 7.5% to about 2.7%, and bias_mirror was kept, so each load now carries nine times the replica current.

The interpolating branch carries about half the load current at vtop, so it never switches a stage on its own and the main input completes every transition (doc/failures/interpolation_mode_jump.md). Because the load is mirrored from a replica of the main branch (doc/bias_dac.md), that ratio holds at every corner: from the operating point with the drain at vdd/2 it is 0.512 at ss, 0.519 at tt and 0.515 at ff.

On the first sizing, benches/nor3.sp drove three stages with shorted inputs through two shaping stages, with the full node load on every output, the fastest cap word (46), both weights at their I = 127 values and vbp from the real bias_mirror. At ss it gave a stage delay of 26.0 ps (mean of fall and rise at vdd/2, 40.8 and 11.3 ps), a low level of 0.095 V and a node capacitance of 40.4 fF, of which 3.05 fF (7.5%) was fixed (schematic, run by hand at 9ece71f, about 1 CPU minute). With shorted inputs there is no interpolation, so this bounds the ring's T/18 from above; the first ring itself reached 3.53 GHz at ss in band 31.

## Node loads

Every main node carries the same fixed loads: the wire, the two sampler inputs, an out_buffer input pair (lvt NMOS of 2 fins, lvt PMOS of 9 fins) or its dummy, the hold device or its dummy, one interpolating gate input (real or a dummy on n0 and n5), one 42-fin in_int gate (real on n3 and n8, which feed the plain stages, a dummy on the other seven), two proportional switches (dummies with their switch off on n3, n4 and n8), and the eight bank gates.

Each bank capacitor sits behind a transmission gate, and a 3-fin NMOS holds it at ground while its bit is off. The gates' PMOS halves take the inverted bits from eight static inverters in dco_ring. With an NMOS alone the capacitor dropped out of the top of the swing by an amount that moved with the corner, and the fine range then spread from 4% to 29% over the words at ss (doc/failures/bank_nmos_dropout.md). A floating off capacitor stopped ring runs at ff, which the hold-off device avoids.

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Capacitor (fF, times cap_scale) | 1.65 | 3.3 | 6.6 | 13.2 | 26.4 | 52.8 | 105.6 | 211.2 |
| Gate fins, NMOS and PMOS each | 3 | 3 | 3 | 6 | 12 | 24 | 48 | 96 |

The 3-fin gates of bits 0 to 2 add their own parasitics when on, so these bits weigh far more than their capacitors (on the first ring, word 47 ran slower than word 48 at tt). The band table takes this into account through its fit (below).

The proportional switch has 2 fins. Behind it one unit (0.19 fF times cap_scale) is always connected, a 1-fin switch at range0 adds two units and a 2-fin switch at range1 adds six. Units go round the ring in the order 0 5 1 6 2 7 3 8 4, so a thermometer code spreads them over the nodes. At range 0 one switch moved the first ring by 4.38 MHz at 3.05 GHz at tt (band 23, I = 69, all 15 switches against none, one run of the dco bench's deck, schematic), four times the 1.0 MHz aimed at, because the 2-fin switch's own parasitics outweigh the unit. The switches were not scaled with the ring, so the unit fell by about three. The model bench at ss gives 3.49, 5.42 and 8.47 MHz at ranges 0, 1 and 2 at 3.05 GHz (all 15 switches against none, 0cc8abf, schematic), where its parameter file at 40b0ea5 gave 9.54, 14.9 and 22.8 MHz on the first ring (tests/cases/model/ss_parameters.txt). The loop's range and gain calibration takes the new unit.

## Hold

ring_en low turns on a 48-fin NMOS that pulls n8 low against its load, through a small inverter inside dco_ring. Because the interpolating branch alone can not switch a stage, the ring is logically one nine-stage loop, and one held node stops it at every code. Every dco bench transient starts from the held operating point. A PMOS hold that pulled a node high could not win against the pull-down (doc/failures/hold_pull_up.md).

The dco bench checks that the held state is static in one run after its band runs. The held ring, with the filter bypass closed as the sequencer holds it, is stepped through 16 settings: bands 0 and 31, I = 0 and 127, and the proportional loads off (at range 0) or all on at ranges 0, 1 and 2. With the loads off a range only switches units behind open switches. Each setting changes one input group through its logic drivers, which moves the held nodes by 0.5 to 5 mV for a load or range step, about 20 mV for a band step and up to 46 mV for a weight step, and lasts 8 ns: 3 ns to settle and a 5 ns window, which covers more than two periods of the slowest band at ss. The bench fails if, in any window,

- a main node moves by more than 5 mV (hold_swing_mv), a quarter of the sampler pair's offset sigma of 20 mV, or
- two nodes that a sampler compares come closer than 50 mV (hold_pair_mv), so that a flop could read an unsettled state.

A running ring would swing by several tenths of a volt. A ring resting at its metastable point is static too, but its nodes lie within a few millivolts of each other: with the hold device's gate tied to vss in a scratch copy of dco_ring, the operating point sat at 0.43 to 0.46 V with the closest pair 3.0 mV apart and the run without a disturbance stayed within 1 uV (tt, one setting, by hand).

| Corner | hold_swing_mv | hold_pair_mv | Run (schematic) |
|---|---|---|---|
| tt | 1.516 | 110.9 | dco bench at 0cc8abf |
| ss | 1.862 | 87.7 | dco bench at b7ee738 |
| ff | 0.359 | 144.3 | dco bench at db0731d, first ring |

On the scaled ring the widest swing is on n1 in band 0 at I = 127 with the 15 proportional loads at range 2, and the closest pair is n7 and n8, the held node and the low node before it. On the first ring (db0731d) the swing was 0.612 mV at tt and 0.900 mV at ss, the tail of the weight DAC 3 ns after the step from I = 0 to 127 in band 0, and the hold run alone took 22 to 24 CPU s at each corner. The hold run's CPU comes from its deck rerun alone at the same commit, and the bench's from its cpu_minutes figure. The hold run takes steps of up to 400 ps where nothing moves, and splits every code edge into five 4 ps ramps, because one 20 ps ramp stopped the run at ff (doc/failures/hold_code_edge_ff.md). It starts from the band runs' held point at I = 0 with every sampler latch set to a decided state, because that point leaves them balanced (doc/failures/hold_latch_metastable.md).

## Band table

tools/band_table.py runs 20 cap words at tt and I = 64 with the dco bench's own decks, and writes rtl/band_table.sv. Because the low bits are not binary, f(word) is not monotonic and is not interpolated between words. The period to a power near 0.9 is close to linear in the eight bits, so the tool fits that to the sweep (worst error 0.89% over the 20 words, power 0.91) and predicts every word from 46 to 255. Band 31 is word 46 and band 0 is word 236, and the bands between take the words nearest to even geometric steps (5.8% at tt). The end words follow from the corners:

- word 46 is the fastest word whose top (I = 127) at ss stays above 3.2 GHz with room for a sampler of up to 16 fins of input gate on each node (about two words more load), and
- word 236 starts under 1.45 GHz at ff at I = 0.

The frequencies in the comments of the table come from the fit and only set the run length of the dco bench.

## DCO bench

benches/bench_dco.py runs the ring with its real neighbours: bias_mirror, both weight_dac strings, a logic_driver on every code input, the tdc_sampler on all nine nodes with fref_s held low, and the out_buffer on n0, n1, n7 and n8 with 20 fF of clock root. No ideal source sits between two blocks, and the only sources are the supply and the driver inputs. A block that can not be instantiated fails the bench. The filter bypass is open, as in closed loop, and each transient starts from the held operating point, so vbp is settled through the filter resistor with its leakage drop.

Every band is run at I = 0 and 127, and bands 0, 16 and 31 also at I = 64. Each code setting is a deck of its own with one transient. It releases ring_en with a 10 ps edge (50 ps at ff) and counts two periods of n0 from 0.3 of a period on (doc/failures/ff_release_timestep.md gives the reason for the slower release at ff). Bands 0, 16 and 31 run first, for a length taken from the table's typical frequency and a speed estimate for the corner, which leaves room for a third period in some windows. Every other window predicts its period from them, as their frequency over the table's typical one at the same code on a parabola over the band index. On the windows of the runs of a635a1a the parabola came within 2.8% of the ring at every corner, where a line between the neighbouring detail bands put bands 21 to 27 at ss up to 4.5% too fast. A predicted window stops 2.75 predicted periods after the release, with 3% of margin, so its count takes exactly two periods. One that ends before its third rising edge is run again for the estimated length. The bench fails on a band whose f(I) does not rise, on a stopped or failed ngspice run and on a transient with fewer than three rising edges. A band whose f(127)/f(0) exceeds 1.4 has left the interpolating mode and is left out of the coverage. The overlap of two bands is taken against the spacing of their centres, each the geometric mean of its ends. The longest step is 8 ps at tt and ss and 2 ps at ff, where 4 ps stopped band 0 at I = 64 once the latch out_buffer was in place.

Newton does not find the held operating point from zero, and gmin stepping took about 800 iterations a transient, a third of the bench's CPU. The bench therefore finds the held point once a corner for each weight code (on band 0) and starts every transient's Newton from it through nodesets, with the bank nodes and bank bits moved to that transient's cap word. Newton then converges in a few iterations. Each point is still solved in full, and ngspice falls back to gmin stepping where Newton fails, so the nodesets change the run time and not the result (doc/failures/held_point_newton.md). Every band frequency came out within 1 ppm of the signoff run of 0baeaad, which found each point by gmin stepping, at all three corners.

| Corner | low_ghz | high_ghz | overlap_pct | least fine range | bands out of mode | CPU (ngspice, minutes) |
|---|---|---|---|---|---|---|
| tt | 0.786 | 5.052 | 48.3 | 10.3% | 0 | 10.8 |
| ss | 0.456 | 3.677 | 46.9 | 10.9% | 0 | 17.1 |
| ff, first ring | 1.370 | 6.725 | 48.0 | 8.8% | 0 | 15.4 |

The tt and ss rows come from `signoff sim signoff/caiven.toml dco` on the scaled ring (tt at 0cc8abf, ss at b7ee738, which differ only in the model bench), and the ff row from the first ring at 47ce813. The first ring gave 0.781, 4.902 and 52.3% at tt and 0.454, 3.534 and 49.6% at ss. The fine range grows with frequency, from 10.3% (band 0) to 14.1% (band 31) at tt and 10.9% to 21.8% at ss on the scaled ring, and from 8.8% to 9.9% at ff on the first.

With the latch out_buffer, each held point of the first ring is found with the buffer's latch held high (doc/failures/duty_ff_operating_point.md). At ff the bench then gave 1.370 and 6.764 GHz, an overlap of 47.7%, a least fine range of 8.8%, no band out of mode and the preset at band 14, I = 78.7, with hold_swing_mv 0.359 and hold_pair_mv 144.3, in 23.8 CPU minutes (signoff sim, ff, 04c53d4, schematic). The tt and ss rows of the table were run before this buffer.

With the skewed inverter chain that replaced the latch buffer (doc/duty.md), every node carries 11 fins of buffer input. The bench then ran through at tt at its 8 ps limit and gave 0.785 and 4.990 GHz, an overlap of 49.0%, a least fine range of 10.3%, no band out of mode and the preset at band 23, I = 57.4, with hold_swing_mv 1.516 and hold_pair_mv 110.9, in 13.5 CPU minutes (signoff sim, tt, 74ea7fa, schematic). At ss it gave 0.456 and 3.616 GHz, an overlap of 47.1%, a least fine range of 10.9%, no band out of mode and the preset at band 30, I = 54.7, with hold_swing_mv 1.862 and hold_pair_mv 87.7, in 19.0 CPU minutes at its 8 ps limit (signoff sim, ss, 74ea7fa, schematic).

The bench runs one ngspice process at a time, because signoff already gives every bench its own core. The bench of 412dc40 (standalone, one worker, on a machine shared with other runs) took 643, 1,038 and 873 CPU s at tt, ss and ff, against 794, 1,158 and 1,042 s in the signoff run of f7a27fc, and gave every band figure above to the digits shown (low_ghz 0.7808, 0.4539 and 1.3697, high_ghz 4.9023, 3.5336 and 6.7250, overlap_pct 52.27, 49.55 and 48.00). No predicted window was run again. The preset at ss moved to I = 70.9 with an integral LSB of 4.04 MHz (70 and 4.09 MHz below), most likely because band 30 now counts two periods at both ends where the estimated length let some windows at ss count three; tt kept its preset within 0.01 codes of a run of the earlier bench on the same day (69.43), and ff gives I = 80.1 with 2.08 MHz. At the step limit the band windows take 10.6%, 13.8% and 20.9% fewer time points than at the estimated length. Two runs of the same deck on the same day differed by up to 50% in CPU on this machine, so the time points are the steadier comparison.

Figures are from the schematic. The preset is the band whose centre lies nearest 3.0 GHz and the code there by linear interpolation of its ends.

| Corner | Band | Cap word | I | Integral word (7.12) | Integral LSB at 3.0 GHz |
|---|---|---|---|---|---|
| tt | 23 | 72 | 50 | 204800 | 2.77 MHz |
| ss | 30 | 49 | 46 | 188416 | 4.37 MHz |
| ff, first ring | 14 | 114 | 80 | 327680 | 2.08 MHz |

The scaled ring's presets are at I = 50.5 at tt and 46.4 at ss (dco bench runs above), where the first ring took 69 and 70.

## Edge slopes

The sampler compares adjacent nodes, so the 18 steps of the TDC are even when the rising and falling edges are mirror images at the crossing of each pair (finding A1). A current-source load against a ratioed pull-down makes the fall faster, and two changes bring the edges closer:

- the main input was cut from 48 to 40 fins, so the pull-down carries about 2.2 times the load and the fall current (pull-down less load) is closer to the rise current (the load), and
- the transmission-gate bank loads both halves of the swing alike.

On the first ring, from one run of the dco bench's deck at each corner's preset for 3.0 GHz, with all nine nodes written at a 3 ps step and each adjacent pair compared ideally (schematic, about 1 CPU minute each):

| Corner (band, I) | f (GHz) | rise at the crossings (mV/ps) | fall (mV/ps) | crossing levels (V) | TDC steps (ps) | DNL before mismatch (step) |
|---|---|---|---|---|---|---|
| tt (23, 69) | 3.055 | 9.4 | 9.9 | 0.30 and 0.52 | 15.5 to 22.9 | -0.15 to +0.26 |
| ss (30, 70) | 3.058 | 7.8 | 8.0 | 0.29 and 0.48 | 16.1 to 22.2 | -0.11 to +0.22 |
| ff (14, 80) | 3.041 | 10.4 | 11.3 | 0.30 and 0.55 | 15.7 to 22.6 | -0.14 to +0.24 |

The slopes now match within 3% to 9% at every corner, against 7.9 and 19.2 mV/ps before. The steps still alternate, because the crossing levels of the two kinds of pair still differ by about 0.2 V. Matched slopes are not enough: the interpolating branch pulls the falling edge early, and the falling edge of a ratioed stage starts at a lower input level than the rising one, so the waveform is not a mirror image of itself.


## Power bench

The power bench (benches/bench_power.py) takes the supply power of the whole analog top at 3.0 GHz. Its deck is the loop bench's analog top (spice/caiven_analog.sp) with the tile clock root and the logic inputs' gates, fed by the reference through its driver inverter, so the samplers, the counter and the retiming run. In place of the logic, static sources drive the codes through the analog top's own inverters, with 7 proportional loads at range 0.

Each run starts from the operating point of the held ring with the filter bypass closed (`rshunt=1e10` gives the nodes behind open switches a DC path). The ring is released and the bypass opened 0.3 ns in, and the supply current is averaged over one reference cycle from 1 ns after the release. clk_out is measured over the same window, and the bench fails unless it lies within 0.5% of 3.0 GHz. The code comes from a search of at most three runs. The first takes band 23 and I = 60 at tt, and a miss moves I by a step of 0.08% of frequency a code, or along the secant of two runs in the band. A code outside 16 to 111 moves the band by the planned 6.4%. The loop deck's held state is not used, because its bias had not settled (doc/failures/power_held_start_drift.md).

| Run (schematic) | Band, I | clk_out (GHz) | power_mw | Runs | CPU (s) |
|---|---|---|---|---|---|
| power bench, tt, signoff sim at dd6a4e0 (scaled ring, supply split, sparse solver) | 23, 41 | 3.0014 | 8.767 | 3 | 162.9 |
| power bench, tt, signoff sim at 0cc8abf (scaled ring) | 23, 36 | 3.0041 | 8.753 | 3 | 286.4 |
| power bench of 462cdc0, tt, standalone | 23, 60 | 3.0012 | 3.126 | 1 | 59.8 |
| power bench of 462cdc0, tt, signoff sim at 412dc40 | 23, 60 | 3.0012 | 3.126 | 1 | 80.1 |
| signoff run of f7a27fc, from the loop bench's band run and held state | 23 | 2.999 | 3.10 | | 779 |
| power bench, tt, signoff sim at baa1035, latch out_buffer | 23, 60 | 3.0025 | 3.136 | 1 | 123.7 |
| power bench, ff, signoff sim at bench code of 712630c, latch out_buffer | 14, 74 | 3.0119 | 4.935 | 2 | 259.0 |

With the latch out_buffer, the power run holds the buffer's latch high while its start is solved (doc/failures/duty_ff_operating_point.md).

The scaled ring takes 8.75 mW, against 3.13 mW for the first ring (the other rows) and the 30 mW limit. The scaled ring runs 2.6% faster than the first at the bench's first code, so the search took three runs.

The bench also splits the supply by group. In its deck the analog top's blocks take their supply through four 0 V sources from vdd, one for the ring with bias_mirror and both weight_dac, one for the samplers, counter, retiming and alignment path, one for out_buffer and one for the 41 logic drivers, which also feeds the 16 logic input pins and the reference driver. The bench builds that copy of caiven_analog from spice/caiven_analog.sp at every run and fails on a block it can not place in a group, or when the groups miss the supply current by more than 0.1%. It prints power_ring_mw, power_tdc_mw, power_buffer_mw and power_drivers_mw beside power_mw, which still reads vsupply. At dd6a4e0 (signoff sim, tt, schematic) they were 8.690, 0.0182, 0.0590 and 0.00056 mW of 8.767 mW. The deck runs on the sparse solver because KLU stopped it with the ammeters in place (doc/failures/power_split_klu_timestep.md). Each run took 45 to 63 s there.


## Open points

- At ss the fine range grows from 10.9% in band 0 to 21.8% in band 31, so the integral LSB at 3.0 GHz (band 30) is 4.4 MHz against the 3 MHz aimed at. A narrower vtop - vfloor span would bring ss down, at the cost of the overlap at ff, where the fine range is smallest.
- The proportional unit is 3.49 MHz at range 0 on the scaled ring (ss, 3.05 GHz), not 1.0 MHz. A smaller switch or a unit that sits in series with the switch's parasitics is needed.
- The band table was fit on the first ring. The scaled ring runs faster at the same word where the bank is small, because the fixed node loads were not scaled: band 31 tops out 3.1% higher at tt and 4.0% higher at ss, and band 0 starts within 0.7%. The table's typical frequencies, which only set run lengths, are low by that much. The rule that word 236 starts under 1.45 GHz at ff has not been checked on the scaled ring.
- The duty and loop benches, the tdc bench at ss and ff, and every ff run predate the scaled ring (the dac bench is in doc/bias_dac.md, the tdc bench at tt in doc/tdc_counter.md). The edge slopes and TDC steps above are those of the first ring.
- The count of each window starts at the first whole period after the release, which is not yet steady in the fast bands: in band 31 it differs from the second period by up to 0.39% at tt, 2.0% at ss and 0.07% at ff (waveforms of the signoff run of 0baeaad). The length of the detail windows also leaves room for a third period in some of them (2 of 9 at ss and 4 at ff in the runs of 412dc40), so their count covers two or three periods, while every other window counts exactly two. A count that starts one period later and always takes two would make the band ends steady-state figures.
- The nine node phases are not equally spread, because the two plain stages see other input timing than the interpolated ones. The TDC DNL must be judged on this ring with the real samplers (tdc bench).
