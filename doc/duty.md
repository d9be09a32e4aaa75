# Duty cycle of clk_out

clk_out is n0 buffered by out_buffer, four inverters in fanout three (2, 6, 18 and 54 fins each side) into 20 fF of tile clock root. The first inverter is a 2:2 pair, the same as the dummy that the ring puts on every other node. Its threshold sits below the node's mid-swing, so it sees a rising n0 early and a falling n0 late, and clk_out stays high for more than half a period.

## Duty bench

benches/bench_duty.py reuses the tdc bench's ring run. The real dco_ring runs with bias_mirror, both weight_dac, a logic_driver on every code input, the tdc_sampler on every node, and out_buffer into the tile clock root and ref_retime's clock input. The nominal ring runs at the corner's preset codes, and each of the 8 mismatch seeds (a threshold offset on every device, sigma 20 mV/sqrt(nfin), seeds 1 to 8) is tuned to within 1% of 3.0 GHz from those codes, as the tdc bench tunes it. Nothing is trimmed.

The duty cycle is read by caiven_measure at vdd/2 over the first whole clk_out cycle that rises after the ring's first period, because the ring starts from its held operating point. n0's own duty at its mid-swing is read over the same window for comparison.

| Figure | Meaning |
|---|---|
| error_pct | largest \|duty - 50%\| over seeds 1 to 8 (the specification's duty row) |
| worst_seed | the seed that gives it |
| duty_nominal_pct | clk_out duty of the ring without mismatch |
| n0_duty_nominal_pct | n0 duty at its own mid-swing, without mismatch |
| duty_seed_min_pct, duty_seed_max_pct | spread over seeds 1 to 8 |
| frequency_ghz | ring frequency of the worst seed |
| cpu_seconds | ngspice CPU of the bench |

The CPU of every ngspice run is printed as a note, and duty.csv in the run folder holds every seed.

## Figures of the inverter chain

Duty bench, standalone, schematic, commit 3f98772. That bench read two clk_out cycles, and the two agreed within 0.02% at every corner and seed, so the bench now reads one.

| Corner | Nominal clk_out | n0 at its mid-swing | Seeds 1 to 8 | error_pct (seed) | CPU |
|---|---|---|---|---|---|
| tt | 54.03% at 3.024 GHz | 49.94% | 51.90 to 57.40% | 7.40% (6) | 347 s |
| ss | 54.22% at 2.990 GHz | 49.78% | 51.61 to 58.08% | 8.08% (6) | 395 s |
| ff | 53.47% at 3.023 GHz | 49.66% | 51.61 to 56.43% | 6.43% (6) | 378 s |

The row asks for at most 3% at every corner, so the chain fails it by a factor of two to three. Mismatch moves clk_out by -2.1% to +4.0% from its nominal figure, about twice as much as it moves n0 itself (-1.1% to +1.5%), because an offset of the first inverter's threshold moves the two edges in opposite directions. Centring that threshold on the mid-swing would leave seed 6 near 53 to 54% at ss, so the chain needs another topology (doc/failures/buffer_threshold_duty.md).
