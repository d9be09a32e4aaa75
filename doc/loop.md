# Closed loop on transistors

The loop bench (benches/bench_loop.py) runs every analog block as transistors with the logic in
ngspice through d_cosim and Icarus. The analog top (spice/caiven_analog.sp) holds the bias mirror, both
weight DACs, the ring, the sampler, the counter, the retiming and the output buffer, and one kit
inverter for each logic output. clk_out carries the 20 fF of the tile clock root. The reference enters
through a kit inverter driven with 20 ps edges.

## Run

The supply ramps up in 0.5 ns and the run starts from zero with `uic`. The logic holds the ring until
its reset is released at 6 ns, releases it on the next clk_ref edge, ignores the code latency plus one
cycle, and then seeds R_R and closes the loop with the preset codes. From the ninth reference edge on,
every reference edge comes 7 TDC steps (32.4 ps) later, a phase step that the loop must follow. The run
then goes on for 48 reference cycles after the loop closes, and the last 16 of them are judged.

| Figure | Definition |
|---|---|
| locked | 1 when P from the logic stays within 2 steps and the clk_out frequency within 0.1% of 12 × 250 MHz over the last 16 cycles |
| phase_error_ps | magnitude of the mean time from each fref_s rise to the next clk_out rise, each wrapped to within half a period, over the last 16 cycles |
| initial_phase_steps | largest \|P\| in the three cycles after the phase step; the bench fails when it is under 5 |
| devices, cpu_seconds | kit transistors in the expanded deck, and the CPU time of the run |

P is read from the logic's phase_error bus, bridged to the analog side, at each falling clk_ref edge.
The frequency and the phase come from the clk_out and fref_s waveforms.

## Presets at tt

The presets come from 24 ns runs of the same deck with the codes held (schematic, tt). Band 21 runs at
2.917, 3.028 and 3.139 GHz at I = 32, 64 and 96, so 3.0 GHz is at I = 55.85 and the integral gain is
3.49 MHz per LSB. That is above the 3 MHz of the plan's budget, and g = 2.0/3.49 is preset as 37/64.
The phase offset of 2.5 steps places clk_out near fref_s, since the inverting buffer adds about 30 ps
after the n0 edge that the TDC sees.


## Result at tt

The loop locks on transistors at tt (loop bench, tt, commit ab727da, schematic, standalone run of
`python3 benches/run.py loop --corner tt`).

| Figure | Value |
|---|---|
| locked | 1 |
| P when the loop closed | +5.5 steps, then -4.5 steps after the reference phase step |
| worst \|P\| over the last 16 cycles | 1.5 steps |
| frequency over the last 16 cycles | 3.00040 GHz, 0.013% from 12 × 250 MHz |
| phase_error_ps | 152 (clk_out leads fref_s), against 20 |
| devices | 1,149 kit transistors |
| CPU | 6,487 s (108 minutes), one thread, maximum step 3 ps, default sparse solver |

doc/lock_tt.png shows P and the time from fref_s to clk_out in every cycle. P settles within 2 steps
about 10 cycles after the phase step and then dithers between -0.5 and +1.5 steps, the two TDC states
around the lock point with the fractional offset between them.

## Static phase error

The static phase error misses its limit at tt. Three presets have been run (loop bench, tt, schematic).
Below, φ is the time from an fref_s rise to the next n0 rise, in TDC steps of 18.5 ps; clk_out follows
n0 by about 33 ps (1.8 steps) through the inverting buffer, so clk_out meets fref_s at φ ≈ 16.2.

| Attempt | EDGE_ROTATE | Buffer-delay offset | Result |
|---|---|---|---|
| 1 (commit ab727da, and the signoff run of 8fd890d) | 0 | 2.5 steps (40) | locked at φ ≈ 8; clk_out 152 ps ahead of fref_s |
| 2 (standalone, 8fd890d with the preset changed) | 0 | -5.7 steps (-91) | not locked: P jumped by 20 steps at φ ≈ 16, f 0.24% off, worst \|P\| 17.3 steps |
| 3 (standalone, 8fd890d with both presets changed) | 12 | 0.31 steps (5) | held \|P\| within 1.31 steps and φ ≈ 16.2; over the 16 cycles from 129 to 193 ns f = 3.00044 GHz and the phase error 1.9 ps; ngspice then stopped with "Timestep too small" at the fref_s edge at 197 ns, before the bench's window |

Attempt 2 showed where the count steps. A per-cycle reading of φ and P, with P one cycle behind φ,
gives e ≈ φ + 7.6 steps (modulo 18) on both runs. With EDGE_ROTATE = 0 the e wrap sits at φ ≈ 9.5, but
the count loses a DCO edge at φ ≈ 16, between the cycles at φ = 15.5 and 16.7, where e goes from 5 to
7. Between those two points the measured phase reads one cycle off. The count slip correction acts
only near the e wrap, so it took out the jump at φ ≈ 9.5 and left the one at φ ≈ 16, where attempt 2
locks, and P jumped by a whole cycle (doc/failures/lock_point_at_retime.md). With EDGE_ROTATE = 12 the
e wrap falls where e goes from 5 to 6, on the count's step, and attempt 3 ran through that point
without a jump.

Attempt 3 meets the row over the cycles it ran, but the lock point that aligns clk_out with fref_s is
the retime flop's decision point: the count steps there because ckv and fref_s arrive together. The
run stopped at such an edge; that the near-tie in the flop caused the stop is our reading, and was not
shown. The loop bench keeps the presets of attempt 1, which lock away from that point, until fref_s is
retimed on both ckv edges with a count captured on each and the TDC state choosing the one taken away
from its decision point, so that the lock point is half a DCO period from any flop's decision. That
change, with EDGE_ROTATE = 12 and the offset of attempt 3, is listed in signoff/pending as
retime_both_edges.

## Run time

The first run took 108 CPU minutes at tt with the default sparse solver, against the 30 minutes that the
specification aims at. With KLU the same deck took 4,129 s (69 minutes) of CPU in the signoff run of
commit 8fd890d (loop bench, tt, schematic), with the same figures as above. The loop bench sets the length of CI. The
two weight DACs hold 536 of the 1,149 devices and the sampler and counter 301. ngspice evaluates every
device at every step, though the DACs switch once a reference cycle at most. Steps longer than 3 ps stop the run
at a reference edge with "Timestep too small" (doc/failures/loop_timestep.md), so the step count is
fixed by the ring.

The slow and fast corners will use the specification's two-run scheme: a settling run of at least 80
cycles with the behavioural oscillator of `make loop-behavioural`, fitted to the dco bench at that corner,
and ten reference cycles on transistors alone, started in lock, which show the right count and a
correction of the right sign. The loop bench has presets for tt only, so it fails at ss and ff, and the
row lock stands in signoff/pending until then.
