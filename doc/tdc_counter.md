# TDC sampler, phase counter, reference retiming and output buffer

These blocks run at DCO rate. Every figure below comes from the schematic, with the benches under benches/. The sampler's figures name their bench, corner and commit. The counter, retiming and buffer figures are at the tt corner (0.70 V, 25 C), and the ring nodes in the buffer bench come from a stand-in ring (benches/ring_stand_in.sp, nine pseudo-NMOS stages with PMOS current-source loads) because the DCO ring was not available. Its nodes swing from about 0.1 V to vdd with 25 to 30 ps edges, close to the ring's expected waveform.

## Sampler

tdc_sampler holds every ring node on a switch at the fref_s edge and compares adjacent held nodes with nine sense amplifiers. Flop i compares held node i with held node i+1 (mod 9), so state[i] is high when n[i] was above n[i+1] at the edge.

| Block | Ports | Contents |
|---|---|---|
| tdc_sampler | n[8:0] fref_s state[8:0] vdd vss | nine track-and-hold switches, three clock inverters, nine sample_flop |
| sample_flop | inp inn clk q vdd vss | NMOS StrongARM, two output inverters, NOR hold latch |

While fref_s is low, each switch (a 1-fin NMOS and a 6-fin PMOS) connects ring node i to its held node, and the sense amplifiers precharge. The fref_s rise opens the PMOS halves directly and the NMOS halves through hold_b, an inverter skewed to a low threshold (12-fin NMOS, 1-fin PMOS). The two halves then open close together whatever the crossing level, which is what keeps the decision instant in place. Two inverters later fire rises. It starts the nine sense amplifiers and drives the far plate of a 0.1 fF capacitor on every held node, so both held nodes of a pair rise by about 0.1 V and a pair that crossed at 0.25 V is compared well above the input threshold.

The sense amplifier has 4-fin input pairs (14 mV pair sigma, about 0.95 ps at the 15 mV/ps of node difference at the low crossings, an estimate). sa and sb each drive one inverter, and the inverters set a NOR latch, so the load on sa and sb does not depend on the state that q holds. q holds through the precharge until the next edge.

Each held node feeds two sense amplifiers, and each ring node carries one switch. The load that a ring node sees was measured as the charge it takes from 0.1 to 0.6 V, against 16 fins of NMOS gate on the same ramp (`benches/sampler_aperture.py --load`, tt, commit 3795c38, schematic).

| Phase | Ring node load | 16 fins of gate |
|---|---|---|
| track (fref_s low) | 0.736 fF | 0.748 fF |
| hold (fref_s high) | 0.079 fF | 0.748 fF |

Note that the load alternates at the reference rate. The step is the same on every node in every cycle, so we expect it to shift the ring's phase by a fixed amount each reference cycle rather than the spacing of the crossings. Neither that nor its effect on the loop's static phase error has been run.

`benches/sampler_aperture.py` finds the decision instant of flop 0 in the real tdc_sampler, driven through ref_retime's fref_s buffer. n0 and n1 cross at a chosen level through 2 kOhm with 7.5 mV/ps each, and the script bisects the clock edge to 0.1 ps. Its figure is the time from the source edge to the crossing at which state0 flips, so it includes the buffer delay, and only its spread over the crossing level matters. The sizes above were chosen with a scratch copy of it, which drove fref_s from an 8-fin inverter (tt, ss and ff, schematic, run outside the committed benches).

| Decision instant, scratch copy | 0.25 V | 0.35 V | 0.45 V | spread |
|---|---|---|---|---|
| old sampler (2-fin StrongARM), tt | 27.7 ps | 15.8 ps | 9.4 ps | 18.3 ps |
| tdc_sampler, tt | 6.8 ps | | 5.2 ps | 1.6 ps |
| tdc_sampler, ss | 6.5 ps | | 6.7 ps | 0.2 ps |
| tdc_sampler, ff | 7.1 ps | | 4.4 ps | 2.6 ps |

In the real ring the tdc bench measures the same thing for every transition, as the lead of the sampling instant on its pair's crossing. Its mean over the rising crossings of n[i] against n[i+1] and over the falling ones is printed as lead_rising_ps and lead_falling_ps. The seed 1 values are under Results.

## TDC bench

The tdc bench (`benches/bench_tdc.py`, signoff bench `tdc`) runs the real dco_ring near 3.0 GHz with bias_mirror, both weight_dac and the logic drivers at static codes (range 0, vbp filter bypass open, 7 proportional units on), loaded by the real tdc_sampler, out_buffer (into 20 fF and ref_retime's clock input) and ref_retime, whose fref_s buffer clocks the sampler. The reference comes from a 100 Ohm source through a logic_driver with 20 ps edges. The band and the integral code nearest 3.0 GHz are found first with the dco bench's own ring runs.

For each of seeds 1 to 8 every kit transistor in the deck (907) gets a delvtrand drawn from a Gaussian of sigma 20 mV/sqrt(nfin), by Python's random.Random(seed) in sorted order of the device names, set by alter before the run.

The 18 decision instants are found by moving fref_s across the ring period:

- A first run without fref_s edges gives the n0 rises and the zero crossings of each adjacent node difference, as the ring runs between two reference edges.
- Each transition (flop i going high, and flop i going low) is bisected in the lead of the sampling instant on its own pair's crossing, starting 3.5 ps either side of a 2.5 ps lead.
- Each later run places one fref_s edge for every unfinished transition, two in a ring period (160 ps apart, 75 ps high). The lead that an edge really had is read against its pair's crossing in the same run, and the state word at the falling fref_s edge. The kicks of the edges pile up along a run in much the same way every run, so the k-th edge of a run is aimed off by where the k-th edge of the run before landed.
- An edge that reads against a confirmed bound less than 1.5 ps away closes the bracket between the two, because the decision wanders that much from edge to edge. Further out it moves that bound out by the window width. The search stops when every lead lies between edges on both sides at most 1.5 ps apart, and takes the middle.

A transition's phase is its crossing in the first run plus its lead. caiven_measure dnl turns the 18 phases into the DNL. dnl_lsb is the largest magnitude over the seeds and dnl_seed its seed. A lead is known within 0.75 ps, so a step within 1.5 ps (0.08 LSB at 3.0 GHz).

Note that the bench clocks the sampler every 160 ps and the loop every 4 ns. Each edge kicks the ring (the switches and the release of the boost), which shortened the ring period by roughly 1% in the first search run at tt. Every edge is judged against its own pair's crossing in the same run, so the kicks of earlier edges move where an edge lands but not the lead that is read.

The seeds were checked once with `benches/tdc_seed_check.py` (tt, commit 9e2262e, before the ring's range input and filtered bias were merged: band 21, I = 60, schematic), which repeats the tdc bench's first run. Seed 1 run twice gave the same 18 crossing times to 0.0001 ps, and seed 2 moved them by up to 50.6 ps.

### Results

The run at tt (commit f5d2204, ring of the merge of the ring's range input and filtered bias, schematic) found band 23 with I = 106. Seeds 1 and 3 finished in 8 and 9 search runs. Seed 2 still had 4 of its 18 brackets wider than 1.5 ps after the 10 runs that the bench then allowed, which fails the bench, so the run gives no dnl_lsb. Seeds 4 to 8 had not finished when the run was stopped at the deadline, and the ss and ff corners have no figure yet.

| Seed (tt) | Frequency | DNL min | DNL max | Worst | Ring crossings alone |
|---|---|---|---|---|---|
| 1 | 2.897 GHz | -0.468 | +0.391 | 0.468 | -0.206 to +0.267 |
| 2, brackets up to 1.74 ps, outside the bench | 3.021 GHz | -0.359 | +0.408 | 0.408 | -0.147 to +0.263 |
| 3 | 2.865 GHz | -0.326 | +0.421 | 0.421 | -0.185 to +0.330 |

- The ring crossings alone are the DNL of the first run's 18 crossing phases, without the sampler's leads (computed from the bench's own files, outside the bench). The step after a rising crossing of n[i] against n[i+1] is 15 to 19.5 ps and the step after a falling one 18 to 24 ps, so the ring's alternating steps are still there.
- The sampler's leads in seed 1 spread from 0.3 to 8.2 ps. The mean over the rising crossings is 3.9 ps and over the falling ones 2.7 ps, so the decision instant moves about 1.1 ps with the crossing level in the real ring. We take the rest of the spread to be mostly the offset of the 4-fin pairs, larger in time than the 0.95 ps estimated above, though no run has separated the two.
- Mismatch moves the ring's frequency by several percent (seed 3 ran at 2.865 GHz), because the codes are found without mismatch and never retuned per seed.
- Seed 1 took 8 search runs and roughly 11 CPU minutes, so a corner takes well over an hour against the plan's 10 minutes. The bench now allows 14 search runs.

## Reference retiming and capture

ref_retime buffers ref_in twice to fref_s (eight fins, for nine sampler clocks) and once more to clk_ref. Two TSPC flops make ckr. The first decides on a ckv rise. The second passes its result on the following ckv fall, so ckr rises half a ckv period after the deciding edge. This gives the first flop half a period to resolve and places ckr between counter updates.

The retime bench sweeps the ckv phase across one period in 20 ps steps and then in 2 ps steps near the jump. A ckv rising edge is taken by the retime flop when it comes later than 1.5 ps (within 1 ps) before the fref_s rise at 0.35 V. ckr then rises 196 ps after that edge at 3.0 GHz. The captured count moves by exactly one whenever ckr moves to the other ckv edge, at every point of the sweep.

The counter includes every ckv rise up to and including the one that made ckr. The ring edge that makes a given ckv edge reaches n0 one buffer delay (30 ps) earlier, and the samplers see the ring state 4 to 12 ps after the fref_s edge. So when a ckv edge lands from 1.5 ps before fref_s to about 35 to 44 ps after it, the count already includes that edge while the TDC still reports it ahead. That is about two TDC steps at 3.0 GHz. The phase detector takes the resulting one-cycle jump out of R_V (doc/logic.md).

## Phase counter

phase_counter is a five-bit ripple counter of TSPC toggle flops, each clocked by the inverse of the bit below, followed by a five-bit TSPC capture register on ckr. Weak keepers (one fin, 40 nm) hold the toggle nodes and the outputs, because the upper bits and the captured count sit for nanoseconds.

| Figure (counter bench, tt, schematic) | 3.0 GHz | 3.3 GHz |
|---|---|---|
| count step per reference cycle | 12, 12 | 13, 13 |
| last bit change before ckr | 154 ps | 112 ps worst |
| next bit change after ckr | 152 ps | 134 ps worst |

## Output buffer

out_buffer is four inverters in fanout three (2, 6, 18 and 54 fins each side) into 20 fF of clock root plus the ckv inputs of ref_retime and phase_counter. The first inverter keeps the two-fin pair that the ring has as a dummy on every other node. Its threshold is 0.34 V at tt, so the node duty cycle that matters is the one measured at 0.34 V.

| Figure (buffer bench, tt, schematic) | 2.79 GHz | 3.12 GHz |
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
| sample_flop | 23 |
| tdc_sampler | 231 |
| phase_counter | 130 |
| ref_retime | 30 |
| out_buffer | 8 |

| Bench | Run | CPU time |
|---|---|---|
| sampler.sp | one common mode, 37 ns | 19 to 24 s |
| sampler_aperture.py | one crossing level and direction, 13 runs | about 90 s |
| counter.sp | 13 ns at one ckv frequency | 149 s |
| retime.sp | 17 phases, 1.8 ns each | 438 s |
| buffer.sp | 4 ns of ring | 73 to 86 s |

## Open problems

- tdc_dnl is not met at tt. The ring's crossings alone use most of the 0.3 LSB, and the sampler's offsets add about as much again. Larger input pairs need more ring load than the 16-fin budget allows, unless the held nodes are amplified before the sense amplifiers.
- The tdc bench is far over its CPU budget. Most runs go to edges that land away from their aim, because each fref_s edge kicks the ring.
- The counter at ss, the keepers at 125 C and the retiming at ss and ff still need their runs.
- The spread of the decision instant over the crossing level grows at ff (see the table above). The switch halves open through an inverter whose delay follows the corner.
