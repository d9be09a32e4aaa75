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

