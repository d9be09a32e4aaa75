# DCO ring

The DCO is a 9-7 interpolative NOR ring after Portable design of ADPLL for TV applications (sections 3.2.2 to 3.2.4). Nine main stages form the ring n0 to n8, and stage i takes its main input from n[i-1]. Seven interpolating NOR gates each take the node four stages back and drive the interpolating input of a main stage, so every path through one of them is seven gates long against nine. Stages 0 and 4 have no interpolating gate and take their interpolating input from their own main input. Nodes 5 and 0, which feed no interpolating gate, carry a dummy of its input.

The frequency is set in two ways. An 8-bit binary capacitor bank on every main node selects one of 32 bands through a fixed table, and the integral code I shifts the balance between the two pull-down branches of every main stage (vw_int rises with I, vw_main falls). Fifteen proportional loads of about 1 MHz each sit on the main nodes for the proportional path.

## Cells

Every stage is a ratioed NOR with a PMOS current-source load at vbp. The main input and the interpolating input each pull down through a series weight device. Every device except the switches and dummies uses twice the minimum length, for lower flicker noise, because the ring has speed to spare.

| Device | Fins | Length | Reason |
|---|---|---|---|
| nor_stage load | 48 | 40 nm | about 0.47 mA at tt, about 3 mW of ring power |
| nor_stage main input | 48 | 40 nm | as strong as the load, low level under 0.17 V at ss |
| nor_stage main weight | 192 | 40 nm | four times the input, so the branch is input-limited above 0.45 V |
| nor_stage interpolating input | 16 | 40 nm | a third of the main branch |
| nor_stage interpolating weight | 16 | 40 nm | equal to its input, so vw_int sets the branch current |
| nor_interp load, input, tied-off input | 24 each | 40 nm | drives one 16-fin gate |

The interpolating branch at vtop carries less current than the load, so it can never switch a stage on its own. The main input therefore always completes each transition and the interpolating input only starts it earlier. With equal branches the ring jumped to another mode above I = 64 (doc/failures/interpolation_mode_jump.md).

## Node loads

Every main node carries the same fixed loads: the wire, two sampler inputs (2-fin NMOS gates), an out_buffer first inverter (2+2 fins, with 12 fins of gate behind it) or its dummy, the hold device or its dummy (16 fins), two proportional units (the three spare places hold dummy units), and the eight bank switches. The bank switch sits on the node with its capacitor to ground, so an off capacitor is never pushed below ground by the node swing.

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Capacitor (fF, times cap_scale) | 1.1 | 2.2 | 4.4 | 8.8 | 17.6 | 35.2 | 70.4 | 140.8 |
| Switch fins | 1 | 1 | 2 | 4 | 8 | 16 | 32 | 32 |

The proportional unit is 0.19 fF (times cap_scale) behind a 1-fin switch. Units go round the ring in the order 0 5 1 6 2 7 3 8 4, so a thermometer code spreads them over the nodes.

## Hold

ring_en low turns on a 16-fin NMOS that pulls n8 low against its load, through a small inverter inside dco_ring. Because the interpolating branch alone can not switch a stage, the ring is logically one nine-stage loop, and one held node stops it at every code. The held state is static at I = 0, 64 and 127 at tt, ss and ff, with n8 at 0.23 V (tt), 0.40 V (ss) and 0.14 V (ff), from a 4 ns run with ring_en low (schematic). A PMOS hold that pulled a node high could not win against the 48-fin pull-down (doc/failures/hold_pull_up.md).

## Bias

The ring wants a constant load current over corners, about 9.9 uA per load fin with the drain at vdd/2, which a current mirror gives. The weights run from vfloor = 0.47 V to vtop = 0.62 V at every corner. vfloor is well above the weight threshold (about 0.3 V), so neither branch turns off, and the main branch hardly notices vw_main because its weight device is four times its input.

| Corner | vbp (V) | vtop (V) | vfloor (V) |
|---|---|---|---|
| tt | 0.20 | 0.62 | 0.47 |
| ss | 0.09 | 0.62 | 0.47 |
| ff | 0.28 | 0.62 | 0.47 |

## Loaded stage at ss

benches/nor3.sp drives three stages with shorted inputs (as in a plain stage) through two shaping stages, with the full node load on every output, the fastest-band cap word and both weights at their I = 127 values. It also measures the node capacitance from the charge of a 20 ps ramp.

| Figure (nor3 bench, ss, schematic, cap word 41) | Value |
|---|---|
| Stage delay, mean of fall and rise at vdd/2 | 22.0 ps |
| Fall / rise delay | 56.3 ps / -12.4 ps |
| Low level | 0.139 V |
| Node capacitance | 61.0 fF |
| Fixed part (wire, sampler, dummies, off switches) | 2.77 fF, 4.5% |
| CPU | 33 s |

The rise delay is negative because the ratioed stage switches well above vdd/2, so only the mean of the two is a stage delay (Portable design of ADPLL for TV applications, section 3.2.3). With shorted inputs the bench has no interpolation, so it is an upper bound on the ring's T/18. The 16.8 ps target at ss is judged on the ring itself in the dco bench.

## Band table

tools/band_table.py sweeps the cap word at tt and I = 64 with the dco bench's own decks (every word up to 63, every fourth above), and writes rtl/band_table.sv. It starts from the word nearest 5.5 GHz and takes each slower band at the word whose step is nearest 6.4% without passing 7.2%. One LSB moves f by 2 to 3% near the fast end, and bit 7 has a slower switch than bits 0 to 6, so f(word) is not monotonic around word 128. Nearest-to-target words left one gap of 9.6% at the fast end, which a fine range of 10% can not overlap.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Cap word | 217 | 208 | 199 | 191 | 183 | 176 | 169 | 163 | 157 | 119 | 113 | 107 | 102 | 97 | 92 | 87 |

| Band | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Cap word | 83 | 79 | 75 | 71 | 67 | 63 | 60 | 58 | 56 | 54 | 52 | 50 | 48 | 46 | 44 | 41 |

Words with bit 7 set are used only below the slowest word without it, because words just above 128 run faster than 127 and their f(I) is irregular (word 130 spanned 1.75 to 2.29 GHz at tt). The frequencies in the comments of the table come from the sweep and only set the run length of the dco bench.

## DCO bench

benches/bench_dco.py takes vbp and the 128 pairs of weight voltages from the bias_mirror and both weight_dac strings (the DAC bench's level run), then runs the ring with every band at I = 0, 64 and 127, and every eighth code (and 127) in bands 0, 16 and 31. The ring is loaded by exact dummies of the sampler inputs and the out_buffer first inverter on n0. The codes and ring_en come through 1 kOhm, and each transient starts from the held state and releases ring_en with a 10 ps edge. The frequency is taken over three cycles after one cycle of start-up. The bench fails on a band whose f(I) does not rise at every step, on a failed ngspice run and on a measure with fewer than three cycles.

| Corner | low_ghz | high_ghz | overlap_pct | least fine range | CPU (ngspice) |
|---|---|---|---|---|---|
| tt | 0.781 | 5.491 | 47.6 | 10.5% | 811 s |
| ss | 0.469 | 2.753 | none given (65.0 over the pairs in mode) | 11.8% | 2163 s |
| ff | 1.290 | 6.721 | 0.58 | 8.3% | 1616 s |

All figures are from the schematic. The tt row comes from the dco bench run through signoff at commit 88cf0b6, the ss row from a standalone run at 53a33e7 and the ff row from a standalone run at a8c052d, the first with a 2 ps step at ff. At tt the DAC run gave vbp = 0.208 V and weights from 0.470 to 0.619 V. At ss it gave vbp = 0.188 V and weights from 0.446 to 0.588 V. A band whose f(127)/f(0) exceeds 1.4 has left the interpolating mode (see below). The bench leaves it out of low_ghz and high_ghz, counts it in mode_jump_bands, and gives no overlap figure while any band is out of its mode, so band_overlap then fails as not measured. At ss bands 22 to 31 are out of their mode. At ff the least overlap, 0.58%, is between bands 8 and 9, where the table leaves bit 7 (2.192 GHz at the top of band 8 against 2.191 at the bottom of band 9), with a fine range of 8.3%. The earlier ff run, with most words at 8 ps, gave 4.3% there; the step alone moved band 9 by 0.3% and band 21 by 0.6%, so figures taken at 8 ps at tt and ss carry an error of that order. The ring runs take steps of at most 8 ps at tt and ss and 2 ps at ff, where twelve ring runs stopped with "Timestep too small" at 8 ps (doc/failures/ff_timestep_rerun.md); a run that stops fails the bench. f rises at every step of eight codes in bands 0, 16 and 31 at tt, with slopes of 0.59 to 0.71 MHz per LSB in band 0, 2.0 to 2.3 in band 16 and 7.4 to 8.6 in band 31. doc/tuning_tt.png shows every band at tt. The ring with its dummies and sampler loads draws 2.88 mW at 3.03 GHz at tt (cap word 63, both weights at 0.5445 V, vbp = 0.208 V), from one transient with the dco bench's deck (schematic, 5 s CPU).

## Open points

- At ss the bias mirror gives vbp = 0.188 V where the ring wants about 0.09 V, so the load current is about a third lower than at tt. The interpolating branch at vtop then outruns the load and switches the fast stages on its own: bands 22 to 31 reach 7.2 to 8.4 GHz at I = 127 (band 31 runs from 4.17 to 7.58 GHz over I), and band_high at ss would be met only in that mode. Either the load current must track over corners, or the interpolating branch must be cut further (8 fins instead of 16) so that it stays below the load with margin.
- The fine range grows with frequency, from 10.5% in band 0 to 22% in band 31 at tt. Near 3 GHz (bands 20 and 21) it is about 16%, an average of 3.2 to 3.5 MHz per LSB, above the 3 MHz aimed at for the integral LSB. A narrower vtop - vfloor in the fast bands would bring it down, at the cost of overlap in the slow bands.
- The two plain stages and the interpolated stages do not see the same input timing, so the nine node phases spread as vw_int rises. The TDC DNL bench must take this ring as it is.
- The dco bench takes about 13.5 CPU minutes at tt, mostly in the slow bands, where the 8 ps step limit sets the step count.
- The sampler inputs and the out_buffer on n0 are exact dummies in the dco bench, because sample_flop and out_buffer are not among the bench's cells.
