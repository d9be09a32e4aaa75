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
