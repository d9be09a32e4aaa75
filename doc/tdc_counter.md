# TDC sampler, phase counter, reference retiming and output buffer

These blocks run at DCO rate. Every figure below comes from the schematic at the tt corner (0.70 V, 25 C) with the benches under benches/. The ring nodes in the sampler and buffer benches come from a stand-in ring (benches/ring_stand_in.sp, nine pseudo-NMOS stages with PMOS current-source loads) because the DCO ring was not available. Its nodes swing from about 0.1 V to vdd with 25 to 30 ps edges, close to the ring's expected waveform.

## Sampler

Each sample_flop is an NMOS StrongARM sense amplifier followed by a NAND set-reset latch, in the style of the arbiter with set-reset latch in A Stochastic Time-to-Digital Converter for Digital Phase-Locked Loops, section 3.4.2. Precharge high while clk is low holds both latch inputs high, so q holds for the whole reference cycle. tdc_sampler places nine of them, flop i comparing n[i] with n[i+1 mod 9], all clocked directly by fref_s.

We size the input pair at two fins, over a 4-fin tail. Each ring node drives exactly two NMOS gates of two fins (the inp of one flop and the inn of the next), as the ring assumes. Kickback from the precharge adds to that at every fref_s edge.

The decision instant moves with the crossing level. A rising node meets its falling neighbour near 0.48 to 0.52 V, and a falling node meets its rising neighbour near 0.29 to 0.32 V. Near 0.30 V the NMOS pair is close to its threshold and the StrongARM decides late, and the later decision falls after the ring's short steps, so the steps alternate more than the ring's crossings alone (doc/failures/sampler_common_mode_lag.md). Two other pairs were tried within the 16 fins of sampler gate that a ring node has room for (doc/ring.md):

| Pair (tdc bench, tt, schematic, mean of seeds 1 to 8) | Decision after the fref_s rise, high crossings | Low crossings | Commit |
|---|---|---|---|
| 2 fins each, 4-fin tail (product) | 5.5 ps | 14.9 ps | 0dbbdae |
| 8 fins each, 16-fin tail | 0.2 ps | 5.1 ps | cdece4a |
| 12 fins on inp and 4 on inn, 16-fin tail | 4.5 ps | 2.9 ps | a4ac29b |

The 8-fin pair speeds up both decisions but leaves 4.8 ps between them (doc/failures/sampler_wide_pair_lag.md). The 12:4 pair has an offset that is large in strong inversion and small near threshold, so it brings the decision at the high crossings forward and reads the low ones 1.6 ps earlier at tt, which evens out most of the ring's own alternate steps. It is not in the product, because the power bench's deck stopped with a time step too small at the second fref_s edge with it at tt, while the same deck runs through with the 2-fin pair (doc/failures/sampler_skewed_pair_timestep.md). The 12:4 pair also read the low crossings 4.3 ps earlier at ss and 0.4 ps at ff, so its skew does not hold over the corners (results below).

The figures below come from the sampler bench with the stand-in ring.

## TDC bench

The tdc bench (`benches/bench_tdc.py`, bench tdc in signoff) finds the 18 decision instants of the real ring with the real samplers for seeds 1 to 8. It prints the worst |DNL| over the seeds as dnl_lsb and its seed as dnl_seed.

Each seed takes three kinds of run:

- A record run of the ring. The real dco_ring runs with bias_mirror, both weight_dac and a logic_driver on every code input (range 0, vbp filter bypass open, 7 proportional units on). It is loaded by the real tdc_sampler, out_buffer (into 20 fF and ref_retime's clock input) and ref_retime. fref_s stays low, so the samplers load the nodes as they do just before a reference edge. The run starts from the held ring's operating point and releases the ring 30 ps later. It runs 2.75 periods of a ring 1% slow and then the 160 ps that the replay needs after the measured period (1.12 ns in all, at a 2 ps step). The 18 crossings of adjacent nodes are read in its second whole period.
- Tuning runs. The same deck at a 4 ps step stops after the measured period of a ring 10% slow and gives only the frequency. It reads 0.06% to 0.10% below a record run at the same codes, in about half the CPU. At ff it takes the dco bench's 50 ps release edge, because a 4 ps step stopped with a time step too small as a 10 ps edge let go.
- Sampler replays. Each of the nine sample_flop of tdc_sampler gets two sources that replay the ring run's record of its pair around one crossing, shifted so that the crossing comes a chosen lead before the fref_s rise. The reference comes from a 100 Ohm source with 20 ps edges through a logic_driver and the real ref_retime. With every input driven, the flops no longer share nodes, so each searches its own rising and falling transitions at the same time, by bisection of the lead.

A transition is its pair's crossing plus its lead, and `caiven_measure dnl` turns the 18 transitions into the DNL over the record run's period.

- Codes. The nominal ring runs at the dco bench's preset for 3.0 GHz at the corner (band 23, 30 or 14 at tt, ss or ff), and every seed starts from the nominal ring's codes. Mismatch moves the ring by up to 6%, so each seed is tuned on its own to within 1% of 3.0 GHz, as the loop would tune it. The first run of a seed is a tuning run, and record runs follow until one lies within 1%. Where the first run holds fewer than two periods, as at ff with 0.665 V and 125 °C, where the preset gives 2.21 GHz, one tuning run long enough for a ring at 1.5 GHz takes its place and the tuning goes on from it. At tt, ss and ff that run is never taken, so their codes and figures are those of the bench before it.
- Code steps. ln f bends down with I, from 0.13% a code at I = 15 to 0.07% at I = 88 at tt, so the next code comes from a slope line per corner, fitted to the tuning runs of the signoff run of 6018bb2, and from the secant through two runs of the band. I stays within 16 to 111, the span of the loop's band search, because the ring's operating point under mismatch was hard or impossible to find near the ends of the span (doc/failures/tdc_tuning_span_end.md). Where the end of the span would leave the ring more than 0.5% off, the band moves by the ratio of the band table's typical frequencies.
- Mismatch. Every kit transistor of the ring run (847 devices) gets a delvtrand drawn from a Gaussian of sigma 20 mV/sqrt(nfin) by Python's random.Random(seed) in sorted order of the device names, set by alter before the run. The replay gives the sampler and ref_retime devices the same values under their own names.
- Search. The nominal ring, without mismatch, is searched over leads from -24 to +24 ps in 7 runs, and each seed within 6 ps of the nominal leads in 5 runs, so every lead is known within 0.19 ps (0.01 step). A lead outside its range fails the bench.
- Presets. A replay run has four fref_s edges 200 ps apart. A preset edge far past a crossing leaves every flop in the state before its rising transition, the rising transitions are probed, a second preset leaves the state before the falling transitions, and those are probed. The hold latch loads sa and sb according to the state it holds, which moved a decision by up to 0.8 ps (doc/failures/tdc_replay_latch_state.md), so each probe starts from the state that a phase moving slowly through the transition leaves.

The replay drives the flops from ideal sources. The ring run carries the samplers' load on every node, but the kickback of a sampler onto its own nodes during a decision is not in its lead. The replay sources are behavioural sources on time, since every PWL corner is a breakpoint that cut the time step fourfold, and a replay run starts from zero (uic), since its operating point took half the CPU of a run in gmin stepping. The first version of the bench searched the live ring and took over an hour a corner (doc/failures/tdc_bench_search_time.md).

The seeds are checked with `benches/tdc_seed_check.py`, which repeats the bench's ring run and search for seed 1 twice and for seed 2. On the product's sampler (tt, band 23, I = 69, commit f18810e, schematic, 154 CPU s) seed 1 gave the same 18 crossings and leads both times to 0.0001 ps, and seed 2 moved the crossings by up to 12.98 ps and the leads by up to 2.77 ps. With the 12:4 pair at ca7cf1b the same check gave 13.05 and 2.82 ps.

### Results

| Attempt (tdc bench, schematic) | Corner | Commit | dnl_lsb (seed) | DNL without mismatch | Ring crossings alone, worst seed | CPU |
|---|---|---|---|---|---|---|
| 1: 2-fin pairs | tt | 0dbbdae, again at 22dbbc5 | 0.996 (8) | 0.763 | 0.403 | 588 s, 599 s |
| 1: 2-fin pairs | ss | 72474d5 | no figure, seeds 1 to 7 up to 0.886 (1) | 0.725 | 0.292 (seeds 1 to 7) | 648 s to the stop |
| 1: 2-fin pairs | ff | 72474d5 | 0.961 (8) | 0.724 | 0.384 | 821 s |
| 2: 8-fin pairs | tt | cdece4a | 0.700 (8) | 0.479 | 0.410 | 570 s |
| 3: 12:4 pair | tt | a4ac29b | 0.321 (8) | 0.171 | 0.409 | 614 s |
| 3: 12:4 pair | ss | 9f7a63f | 0.558 (6) | 0.317 | 0.327 | 752 s |
| 3: 12:4 pair | ff | ca7cf1b | 0.421 (8) | 0.195 | 0.390 | 748 s |
| 1: 2-fin pairs, a tuning run in every band | tt | 2ec7b16 | 0.992 (8) | 0.763 | 0.400 | 498 s |
| 1: 2-fin pairs, a tuning run in every band | ss | 2ec7b16, also 767cd49 | 0.892 (1) | 0.725 | 0.316 | 559 s, 565 s |
| 1: 2-fin pairs, a tuning run in every band | ff | 2ec7b16, again at 248736c | 0.972 (8) | 0.724 | 0.391 | 572 s, 596 s |
| 1: 2-fin pairs, one tuning run a seed | tt | b171c89 | 0.996 (8) | 0.763 | 0.403 | 579 s |
| 1: 2-fin pairs, one tuning run a seed | ss | b171c89 | 0.892 (1) | 0.725 | 0.320 | 497 s |
| 1: 2-fin pairs, one tuning run a seed | ff | b171c89 | 0.963 (8) | 0.724 | 0.385 | 629 s |
| 1: 2-fin pairs, ring scaled by three | tt | 35239be | 0.938 (8) | 0.735 | 0.375 | 549 s |

- The figures come from signoff sim runs of the bench at each commit. The last row is the ring with three times the fins and bank capacitance (doc/ring.md), which moved the worst step by 0.06 LSB and left the row missed. Its ss and ff runs have not been made. Every seed ran within 1% of 3.0 GHz. The product keeps the 2-fin pair of attempt 1.
- At ss the runs of the 2-fin pair at 72474d5 and 6018bb2 stopped at seed 8's third ring run (band 30, I = 126), whose operating point ngspice did not find by gmin or source stepping. The tuning now keeps I within 16 to 111, and seed 8 settles in band 31 (I = 61 at 2ec7b16, 67 at b171c89; doc/failures/tdc_tuning_span_end.md).
- The ring's crossings alone give the DNL of the 18 crossing instants without the samplers' leads. They reach 0.409 for seed 8 at tt, so the ring's own mismatch exceeds the specification's 0.3 step for that seed whatever the sampler does. Without mismatch they give -0.14 to +0.25.
- With the skewed pair every seed but 6 and 8 stays within 0.3 at tt. Seed 8's worst step (+0.321) is the ring's own widest step (+0.409), and seed 6's (-0.308) comes from one flop decided 2.8 ps later than nominal. Sampler mismatch moves a lead by about 1.0 ps (one sigma over the 144 leads of seeds 1 to 8 at tt).
- The skew does not hold over the corners. The low crossings are read 1.6 ps earlier than the high ones at tt, 4.3 ps earlier at ss and 0.4 ps earlier at ff (mean leads of seeds 1 to 8). At ss, where the ring's steps are already more even (-0.11 to +0.23 without mismatch), that overshoots to 0.317 without mismatch.
- The ss and ff runs of attempt 3 were made after the bench's ring run was lengthened and its tuning given more runs, with the sampler of a4ac29b. Until 6018bb2 the bench took 9.5 to 10.6 CPU minutes at tt and 12.5 to 13.8 at ss and ff, where more seeds needed a second or third run of the full length.
- With tuning runs (last six rows) a seed takes one tuning run and one record run. At 2ec7b16 a seed that moved band took a second tuning run in the new band (seeds 3 and 8, and seed 1 at ff), and every record run landed within 1% at its first try. At b171c89 the record run follows the first tuning run directly. It landed within 1% at its first try in the new band at tt and ff, while at ss seed 3's record run in band 31 lay 1.8% high and a second one was needed. Seed 8 moved to band 24 at tt, to band 31 at ss and to band 15 at ff. At 2ec7b16 it ran at I = 62 at tt (0.992), and at b171c89 at I = 65 as in 6018bb2 (0.996). Seeds 1, 2 and 4 to 7 at ss give what the stopped run of 6018bb2 gave within 0.01, and seed 3, now in band 31, gives 0.819 against 0.853.
- The CPU time grows with the load of the machine. The 47 replay runs, the same work in every run, took 145 to 150 s in the runs of 2ec7b16, 139 s in the ss run of b171c89 and 172 to 176 s in its tt and ff runs and in the signoff run of 6018bb2. Scaled to the lighter load of 2ec7b16, the runs of b171c89 take about 495 s at tt, 525 s at ss and 530 s at ff, against 498 s, 559 s and 572 s at 2ec7b16. Scaled to the load of the signoff run, ss and ff come to about 615 s and 630 s, just over the budget.

## Reference retiming and capture

ref_retime buffers ref_in twice to fref_s (eight fins, for nine sampler clocks and the alignment flop) and once more to clk_ref. Two TSPC flops make ckr. The first decides on a ckv fall, through a local inverter. The second passes its result on the following ckv rise, so ckr rises half a ckv period after the deciding edge. The counter steps on ckv falls too, so ckr lands half a period away from any count change.

We decide on the falling edge because the loop locks with the clk_out rise on fref_s. A flop deciding on the ckv rise had its decision on that edge in every cycle, and the transistor loop stopped there with a time step too small (doc/failures/lock_point_at_retime.md). The ckv fall sits half a DCO period (167 ps at 3.0 GHz) away from the lock point, and the alignment flop, a sense amplifier, is the only decision left there.

The retime bench (benches/retime.sp, tt, schematic) sweeps the ckv phase across one period in 20 ps steps and then in 2 ps steps near the jump. A ckv fall is taken by the retime flop when it comes later than 6 ps (within 2 ps) before the fref_s rise at 0.35 V. ckr then rises 188 ps after that fall at 3.0 GHz. The captured count moves by exactly one whenever ckr moves to the next ckv fall, at every point of the sweep.

The counter includes every ckv fall up to and including the one that made ckr. The TDC sees the ring state a few picoseconds after the fref_s edge and reports the time to the next n0 rise, so the count steps between e = 14 and e = 15 at tt. The logic rotates e by EDGE_ROTATE so that its wrap falls on that step, and the count slip correction takes out the remaining one-cycle jump (doc/logic.md). The loop bench sets EDGE_ROTATE from the buffer delay that it measures at the corner.

## Phase counter

phase_counter is a five-bit ripple counter of TSPC toggle flops, followed by a five-bit TSPC capture register on ckr. Bit 0 is clocked by a local inverter of ckv, so it steps on ckv falls, and each higher bit by the inverse of the bit below. Weak keepers (one fin, 40 nm) hold the toggle nodes and the outputs, because the upper bits and the captured count sit for nanoseconds.

| Figure (counter bench, tt, schematic) | 3.0 GHz | 3.3 GHz |
|---|---|---|
| count step per reference cycle | 12, 12, 12 | 14, 13 |
| last bit change before ckr | 168 ps | 100 ps worst |
| next bit change after ckr | 160 ps | 145 ps worst |

The times are read from the bench's waveforms at 0.35 V. At power-up with `uic`, ckr makes one rise before the first reference edge, so the bench reads the counts from ckr rises after 0.5 ns.

## Output buffer

out_buffer drives 20 fF of clock root plus the ckv inputs of ref_retime and phase_counter. It is now a static chain whose first inverter trips near the node's mid-swing (doc/duty.md). The figures below belong to the first chain, four lvt inverters in fanout three (2, 6, 18 and 54 fins each side), whose first inverter tripped at 0.34 V at tt, so the node duty cycle that mattered was the one measured at 0.34 V. They were not run again for the present chain.

| Figure (buffer bench, tt, schematic, first chain) | 2.79 GHz | 3.12 GHz |
|---|---|---|
| delay n0 to out, rising | 30.3 ps | 29.6 ps |
| delay n0 to out, falling | 30.6 ps | 31.2 ps |
| duty of n0 at 0.35 V | 51.2% | 51.9% |
| duty at out | 51.3% | 52.4% |
| out edges, 20 to 80% | 6.9 ps, 5.9 ps | 6.9 ps, 5.9 ps |

The buffer adds 0.1% and 0.5% to the node duty cycle. The delay is 1.6 TDC steps at 3.0 GHz.

## Device counts and run times

| Block | Devices |
|---|---|
| sample_flop | 19 |
| tdc_sampler | 171 |
| phase_counter | 132 |
| ref_retime | 30 |
| out_buffer | 8 |

| Bench | Run | CPU time |
|---|---|---|
| sampler.sp | one common mode, 37 ns | 19 to 24 s |
| counter.sp | 13 ns at one ckv frequency | 149 s |
| retime.sp | 17 phases, 1.8 ns each | 438 s |
| buffer.sp | 4 ns of ring | 73 to 86 s |
| bench_tdc.py | 8 tuning runs, 9 or more record runs and 47 replay runs | 579 s at tt, 497 s at ss and 629 s at ff, which vary with the load of the machine |

The tdc bench runs one ngspice process at a time, because signoff already gives every bench its own core, and a second worker put more runs than cores on the machine in the first minutes of signoff. With one worker it took 378, 538 and 492 CPU s at tt, ss and ff (standalone, bench of a635a1a, schematic, on a machine shared with other runs), with dnl_lsb 0.996, 0.892 and 0.963 for seeds 8, 1 and 8 as before. At tt that was 270 s in 17 ring runs, of which 92 s in the 8 tuning runs, and 108 s in the 47 replays. About 6 s of every ring run is its operating point (720 iterations of gmin stepping in a tuning run of seed 1 that took 14.9 s). The same bench took 535, 582 and 563 s in the signoff run of f7a27fc with two workers a bench. With the latch out_buffer, whose latch is held high while the start is solved, and with tuning runs at a 2 ps step at ff, the bench took 649 CPU s at ff and gave dnl_lsb 0.878 for seed 2, ring_dnl_lsb 0.270 and dnl_nominal_lsb 0.724 (signoff sim, ff, 53981ba, schematic). With tuning runs released over 50 ps it took 645 CPU s at tt and gave dnl_lsb 0.960 for seed 2, ring_dnl_lsb 0.300 and dnl_nominal_lsb 0.765 (signoff sim, tt, dd841f7, schematic). Every run is needed by the row as it stands: the replays of the nominal ring give the centres that let each seed search 6 ps in 5 runs, and each seed needs its tuning run before the record run at its own codes.

## Open problems

- tdc_dnl is not met. The product's 2-fin sampler gives 0.996 at tt and 0.961 at ff (seed 8). The best sampler tried, the 12:4 pair, gives 0.321 at tt, 0.558 at ss and 0.421 at ff, and stops the power bench's deck. The ring's crossings alone reach 0.409 at tt under mismatch, so meeting 0.3 also needs less mismatch in the ring's crossing times.
- The decision instant of an NMOS StrongARM moves with the crossing level, and a skewed pair offsets that only at one corner. A decision instant that holds over the corners needs another input stage.
- The held ring's operating point under mismatch was not found at I = 126 (ss, seed 8) and needed source stepping at I = 16 and 115. The tuning keeps I within 16 to 111, but a seed whose point fails inside that span still fails the bench. The point costs about 7 CPU s of every ring run, and nodesets from another seed's or another code's point do not shorten it.
- Under the load of a full signoff run the tdc bench can pass its 10 CPU minutes at ss and ff (about 615 s and 630 s scaled from the runs of b171c89). A tuning run that reads the first whole period after the release could stop one period earlier. That period lies within 0.03% of the second at tt and ff but 0.5% to 0.9% below it at ss (record runs of b171c89), so the tuning would need that offset at ss.
- The hold latch loads sa and sb according to the state that q holds, so the threshold has a hysteresis of up to 0.8 ps in time. The tdc bench takes each transition from the state before it.
- The sampler bench, the counter at ss, the keepers at 125 C and the retime flop at ss and ff have been run at tt only.
