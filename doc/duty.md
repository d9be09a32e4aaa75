# Duty cycle of clk_out

out_buffer is a static inverter chain on n0 into 20 fF of tile clock root. Its duty cycle is set by where the first inverter trips on the n0 edges, so that inverter is skewed to trip at the ring node's mid-swing at every corner. The first two inverters are an rvt NMOS of 6 fins against an slvt PMOS of 5 fins, and the last two are lvt pairs of 18 and 54 fins a side in fanout three.

| Port | Use |
|---|---|
| n0 | input of the chain |
| n1, n7, n8 | dummy inputs, the same pair as on n0 |
| out | clk_out |

The ring places the same input pair, loaded by 12 fins of gate, on n2 to n6, and out_buffer places it on n1, n7 and n8. Every node therefore carries the same buffer load, and the TDC still sees nine evenly loaded nodes. n1, n7 and n8 are kept as ports so that the ring's load stays balanced. They were the set and reset inputs of the latch buffer that this chain replaced (doc/failures/latch_buffer_timestep.md).

## Trip point

A ring node swings from about 0.11 V to vdd, so its mid-swing follows vdd across corners. At about 10.5 mV/ps on the node edge, every 10 mV between the trip point and the mid-swing costs about 0.6% of duty. An lvt pair skewed by fins alone tracks the corners poorly, because its trip point moves 7 mV from ss to ff (2:9 fins) where the mid-swing moves 43 mV. The rvt NMOS against the slvt PMOS moves 24 mV. We chose the fins from a DC sweep of the inverter alone at each corner's process, supply and temperature, and the mid-swing from the nominal ring record of the duty bench's ring at 3.0 GHz.

| Corner | n0 mid-swing | 6:5 rvt/slvt trip | 2:2 lvt trip (first chain) |
|---|---|---|---|
| tt | 0.399 V | 0.395 V | 0.337 V |
| ss | 0.377 V | 0.383 V | 0.326 V |
| ff | 0.421 V | 0.407 V | 0.350 V |

The mid-swings come from ring records at the preset codes tuned to 3.0 GHz with the latch buffer in place (standalone tdc ring run, schematic, at 8524501). The trip points are DC sweeps of the inverter alone (scratch decks, schematic). The 6 and 5 fins hold the trip point's mismatch to about 6 mV (sigma).

The second inverter repeats the skewed pair, because an lvt 6:6 second inverter left ss about 1% low. The rvt pull-down gives b1 its slower edge, and the skewed second inverter crosses that edge earlier. On ring records at the preset codes (about 3.07 to 3.11 GHz, standalone, schematic) an lvt 6:6 second inverter gave 49.84, 48.85 and 50.15% at tt, ss and ff, and the skewed pair gave 50.41, 49.76 and 50.51%.

Each node now carries 11 fins of buffer input where it carried 4, which lowered the ring at the preset codes from 3.099 to 3.078 GHz at tt, 3.147 to 3.106 GHz at ss and 3.081 to 3.067 GHz at ff (the same runs). The duty and tdc benches tune every seed to 3.0 GHz, so the presets were left as they are.

The chain holds no state, so the held ring's operating point and the 8 ps ring runs of the dco and model benches need no help from the benches. The dco bench at tt, which stopped in band 0 at I = 0 with the latch buffer, ran through at its 8 ps limit with this buffer (signoff sim, tt, 74ea7fa, schematic, 13.5 CPU minutes).

## Duty bench

benches/bench_duty.py reuses the tdc bench's ring run. The real dco_ring runs with bias_mirror, both weight_dac, a logic_driver on every code input, the tdc_sampler on every node, and out_buffer into the tile clock root and ref_retime's clock input. The nominal ring runs at the corner's preset codes. Each of the 8 mismatch seeds (a threshold offset on every device, sigma 20 mV/sqrt(nfin), seeds 1 to 8) is tuned from the nominal codes to within 1% of 3.0 GHz, as the tdc bench tunes it. Nothing is trimmed.

Each device draws its offset from its own stream, named by the seed and the device path, so a netlist edit leaves the offsets of the other devices as they were. The first inverter chain's runs below drew one stream in the sorted order of the paths, so their seeds are different samples from those of the later buffers and are compared only by their spread.

The ring starts from its held operating point, so the first period is left out. caiven_measure reads the duty cycle of clk_out at vdd/2 over the one whole cycle that follows, and n0's own duty at its mid-swing over the same window. An earlier version of the bench read two cycles, and the two agreed within 0.02% at every corner and seed (commit 3f98772).

| Figure | Meaning |
|---|---|
| error_pct | largest \|duty - 50%\| over seeds 1 to 8 (the duty row) |
| worst_seed | the seed that gives it |
| duty_nominal_pct | clk_out duty of the ring without mismatch |
| n0_duty_nominal_pct | n0 duty at its own mid-swing, without mismatch |
| duty_seed_min_pct, duty_seed_max_pct | spread over seeds 1 to 8 |
| frequency_ghz | ring frequency of the worst seed |
| cpu_seconds | ngspice CPU of the bench |

Every ngspice run prints its CPU time as a note, and duty.csv in the run folder holds every seed.

## Figures

Duty bench, schematic, skewed inverter chain (signoff sim of 74ea7fa).

| Corner | Nominal clk_out | n0 at its mid-swing | Seeds 1 to 8 | error_pct (seed) | CPU |
|---|---|---|---|---|---|
| tt | 50.52% at 2.999 GHz | 50.15% | 49.29 to 51.33% | 1.33% (2) | 466 s |
| ss | 49.89% at 3.002 GHz | 50.01% | 48.64 to 50.76% | 1.36% (5) | 457 s |
| ff | 50.61% at 3.000 GHz | 49.83% | 49.42 to 51.34% | 1.34% (2) | 526 s |

The row asks for at most 3% at every corner and the stretch row for 1.5%, and every corner meets both. Without mismatch clk_out sits 0.37% (tt), -0.12% (ss) and 0.78% (ff) from n0's own duty cycle at its mid-swing. The worst seeds are the ones whose n0 already sits furthest from 50% (50.82% for seed 2 at tt, 49.24% for seed 5 at ss), so the ring's own mismatch now sets most of the spread. A trip point 5 to 10 mV higher would centre tt and ff, but it would move ss the other way, because the pair's trip point moves 24 mV from ss to ff where the mid-swing moves 43 mV.

Duty bench, schematic, latch buffer (replaced, doc/failures/latch_buffer_timestep.md).

| Corner | Commit | Nominal clk_out | n0 at its mid-swing | Seeds 1 to 8 | error_pct (seed) | CPU |
|---|---|---|---|---|---|---|
| tt | 712630c | 49.62% at 3.025 GHz | 49.96% | 48.73 to 51.05% | 1.27% (1) | 512 s |
| ss | 712630c | 49.25% at 2.993 GHz | 49.79% | 48.37 to 50.76% | 1.63% (1) | 417 s |
| ff | 53981ba | 49.43% at 3.024 GHz | 49.67% | 48.68 to 50.71% | 1.32% (6) | 508 s |

The row asks for at most 3% at every corner and the stretch row for 1.5%. Every corner meets the row, tt and ff also meet the stretch, and ss misses it by 0.13%. Without mismatch the buffer sits 0.38% (tt), 0.75% (ss) and 0.57% (ff) below 50%, so a reset about 1 ps later would likely bring ss inside the stretch at a small cost at tt. The ff run tunes at a 2 ps step where tt and ss tune at 4 ps. The ff decks are the same at 712630c, whose change to the tuning release touched tt and ss only. At tt and ss the start with the latch held and the 50 ps tuning release gave the figures of 00e4530 again, except that seed 2 at tt tuned one code higher (51.05% against 51.06%).

Most of the spread comes from the buffer's own inputs. We replayed the recorded tt nodes of the nominal ring into the buffer alone (a scratch deck, not a project bench, schematic of 15dbd6e) with 20 draws of offsets on its own devices, which gave a sigma of 0.85%. The devices that time the edges (the NMOS on n0 and n8 and the PMOS on n1) have 2 fins, and each moves the duty by 0.3 to 0.4% per sigma, because a 14 mV offset shifts its crossing by about 1.3 ps on a 10.5 mV/ps node edge. Larger input devices would need larger dummies on every node.

Duty bench, schematic, first inverter chain (2:2 lvt first inverter).

| Corner | Commit | Nominal clk_out | n0 at its mid-swing | Seeds 1 to 8 | error_pct (seed) | CPU |
|---|---|---|---|---|---|---|
| tt | bdf0ac6 | 54.03% at 3.024 GHz | 49.94% | 51.90 to 57.40% | 7.40% (6) | 301 s |
| ss | 3f98772, two cycles | 54.22% at 2.990 GHz | 49.78% | 51.61 to 58.08% | 8.08% (6) | 395 s |
| ff | 3f98772, two cycles | 53.47% at 3.023 GHz | 49.66% | 51.61 to 56.43% | 6.43% (6) | 378 s |

At tt mismatch moved clk_out by -2.1% to +3.4% from its nominal figure, more than twice as far as it moved n0 itself (-1.1% to +1.5%).
