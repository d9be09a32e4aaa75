# TDC sampler, phase counter, reference retiming and output buffer

These blocks run at DCO rate. Every figure below comes from the schematic at the tt corner (0.70 V, 25 C) with the benches under benches/. The ring nodes in the sampler and buffer benches come from a stand-in ring (benches/ring_stand_in.sp, nine pseudo-NMOS stages with PMOS current-source loads) because the DCO ring was not available. Its nodes swing from about 0.1 V to vdd with 25 to 30 ps edges, close to the ring's expected waveform.

## Sampler

Each sample_flop is an NMOS StrongARM sense amplifier followed by a NAND set-reset latch, in the style of the arbiter with set-reset latch in A Stochastic Time-to-Digital Converter for Digital Phase-Locked Loops, section 3.4.2. Precharge high while clk is low holds both latch inputs high, so q holds for the whole reference cycle. tdc_sampler places nine of them, flop i comparing n[i] with n[i+1 mod 9], all clocked directly by fref_s.

We size the input pair at two fins. That gives a pair threshold sigma of 20 mV, which is about 0.7 ps at the 30 mV/ps slope of the node difference at a crossing (an estimate, not a mismatch run). Doubling the fins did not shorten the slow decision at low common mode (below), so the extra ring load buys nothing.

Each ring node drives exactly two NMOS gates of two fins (the inp of one flop and the inn of the next), as the ring assumes. Kickback from the precharge adds to that at every fref_s edge.

| Figure (sampler bench, tt, schematic) | Common mode 0.23 V | Common mode 0.52 V |
|---|---|---|
| clk to q, 100 mV difference, q rising | 114 ps | 27 ps |
| clk to q, 100 mV difference, q falling | 118 ps | 39 ps |
| clk to q near threshold | 324 ps | 37 ps |
| threshold on a rising ramp, no mismatch | +3.5 mV | +13.0 mV |

The two common modes are those of the two kinds of crossing in the stand-in ring. A falling node crossing a rising neighbour meets it near 0.23 V, and a rising node crossing a falling one meets it near 0.52 V.

## TDC bench

The tdc bench (`benches/bench_tdc.py`, run by `make tdc` outside CI because of its run time) runs the real dco_ring near 3.0 GHz with bias_mirror, both weight_dac and the logic drivers at static codes (range 0, vbp filter bypass open, 7 proportional units on), loaded by the real tdc_sampler, out_buffer (into 20 fF and ref_retime's clock input) and ref_retime, whose fref_s buffer clocks the sampler. The reference comes from a 100 Ohm source through a logic_driver with 20 ps edges. The band and the integral code nearest 3.0 GHz are found first with the dco bench's own ring runs.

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

The only run so far was made on a track-and-hold sampler (one boosted switch on each ring node ahead of sense amplifiers with four-fin pairs, commit f5d2204, described in its failure notes `doc/failures/sampler_*.md`). That sampler is not in the product yet, because the loop, dco and power benches have not been run with it, so the product keeps the sampler described above and has no tdc_dnl figure.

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

## Open problems

- The sampling instant of the StrongARM depends on the crossing common mode. On the stand-in ring the sampler resolves the input state 12 ps after its clock at a 0.22 V crossing but only 4 ps after it at a 0.50 V crossing (a bisection of the clock edge against the stand-in ring at tt, run outside the committed benches). Alternate TDC steps therefore differ by about 8 ps, near 0.4 step at 3.0 GHz, which exceeds the specification's TDC DNL limit by itself. An input stage with both NMOS and PMOS pairs would remove it, and one attempt failed (doc/failures/sampler_stacked_latch.md).
- The threshold is +13 mV without mismatch at 0.52 V common mode. The latch loads sa and sb unequally, depending on the held state.
- Only the tt corner was run. The counter at ss, the keepers at 125 C and the decision instant at ss and ff still need their runs.
