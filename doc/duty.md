# Duty cycle of clk_out

out_buffer is a static inverter chain on n0 into 20 fF of tile clock root. Its duty cycle is set by where the first inverter trips on the n0 edges, so that inverter is skewed to trip near the ring node's mid-swing. Every device is a low-threshold device of the kit (nmos_lvt, pmos_lvt). The first inverter is a 2-fin NMOS against a 9-fin PMOS, the second a 3:8 pair, and the last two are pairs of 18 and 54 fins a side in fanout three.

| Port | Use |
|---|---|
| n0 | input of the chain |
| n1, n7, n8 | dummy inputs, the same pair as on n0 |
| out | clk_out |

The ring places the same 2:9 input pair, loaded by 12 fins of gate, on n2 to n6, and out_buffer places it on n1, n7 and n8. Every node therefore carries the same buffer load, and the TDC still sees nine evenly loaded nodes. The pair has 11 fins of gate, as the rvt/slvt pair that it replaced, so the ring's presets were left as they are. n1, n7 and n8 are kept as ports so that the ring's load stays balanced. They were the set and reset inputs of the latch buffer that this chain replaced (doc/failures/latch_buffer_timestep.md).

## Trip point

A ring node swings from about 0.11 V to vdd, so its mid-swing follows vdd across corners. At about 10.5 mV/ps on the node edge, every 10 mV between the trip point and the mid-swing costs about 0.6% of duty. An lvt pair skewed by fins alone tracks the corners poorly. The trip point of the 2:9 pair moves 6 mV from ss to ff where the mid-swing moves 42 mV, and it falls 37 mV from 125 to -40 °C at the ss process where the mid-swing moves 3 mV. The ratio of 2 to 9 splits the miss evenly between ss (high) and ff (low). Channel length does not help. Pairs of 40 nm devices that trip near 0.39 V at tt showed the same 4 to 6 mV from ss to ff and the same 35 to 39 mV over temperature.

| Condition | n0 mid-swing | 2:9 lvt trip | 6:5 rvt/slvt trip (replaced) | 2:2 lvt trip (first chain) |
|---|---|---|---|---|
| tt, 0.70 V, 25 °C | 0.399 V | 0.394 V | 0.395 V | 0.337 V |
| ss, 0.665 V, 125 °C | 0.378 V | 0.396 V | 0.383 V | 0.326 V |
| ff, 0.735 V, -40 °C | 0.420 V | 0.402 V | 0.407 V | 0.350 V |
| ss, 0.665 V, -40 °C | 0.375 V | 0.359 V | 0.382 V | 0.322 V |
| ff, 0.665 V, 125 °C | 0.382 V (2.21 GHz) | 0.395 V | 0.378 V | 0.322 V |

The trip points are DC sweeps of the inverter alone (scratch decks, schematic). The mid-swings come from the nominal ring records of the duty bench at 2411c74 (tt, ss, ff) and 38839f1 (ss cold), schematic. The ff hot mid-swing comes from the ring at the ff preset codes, which runs at 2.21 GHz there (see below).

The second inverter sets the balance of the chain. The first inverter's 2-fin pull-down gives b1 a slow fall, and a second inverter with the same 2:9 pair left clk_out 2.4% above n0 at tt (doc/failures/buffer_lvt_second_inverter.md). We replayed each corner's nominal n0 record into the chain alone (a PWL source on n0, schematic) and chose the 3:8 pair, which puts ss and ff about equally far from 50%. A stronger second inverter lowers ss more than ff, so no second inverter closes the gap that the input pair leaves.

The chain holds no state, so the held ring's operating point and the 8 ps ring runs of the dco and model benches need no help from the benches.

## Duty bench

benches/bench_duty.py reuses the tdc bench's ring run. The real dco_ring runs with bias_mirror, both weight_dac, a logic_driver on every code input, the tdc_sampler on every node, and out_buffer into the tile clock root and ref_retime's clock input. The nominal ring starts at the corner's preset codes and is moved off them only when it lies more than 1% from 3.0 GHz. Each of the 8 mismatch seeds (a threshold offset on every device, sigma 20 mV/sqrt(nfin), seeds 1 to 8) is tuned from the nominal codes to within 1% of 3.0 GHz, as the tdc bench tunes it. Nothing is trimmed.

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

Duty bench, schematic, 2:9 and 3:8 lvt chain (signoff sim of 38839f1).

| Corner | Nominal clk_out | n0 at its mid-swing | Seeds 1 to 8 | error_pct (seed) | CPU |
|---|---|---|---|---|---|
| tt | 50.90% at 3.001 GHz | 50.15% | 49.60 to 51.76% | 1.76% (2) | 183 s |
| ss | 49.28% at 2.999 GHz | 50.00% | 47.94 to 50.22% | 2.06% (5) | 187 s |
| ff | 51.29% at 2.999 GHz | 49.83% | 50.05 to 52.05% | 2.05% (2) | 184 s |

The row asks for at most 3% at every corner and the stretch row for 1.5%. Every corner meets the row and misses the stretch. Without mismatch clk_out sits 0.76% (tt), -0.72% (ss) and 1.47% (ff) from n0's own duty cycle at its mid-swing, which is about what the trip point's miss at each corner gives.

### Crossings

The duty bench was run once at each crossing of the specification's ranges (make crossings, schematic; every crossing figure is in doc/crossings.md). The slow cold figure matches the earlier run of 38839f1.

| Crossing | Nominal clk_out | n0 at its mid-swing | Seeds 1 to 8 | error_pct (seed) | Commit | CPU |
|---|---|---|---|---|---|---|
| ss, 0.665 V, -40 °C | 52.81% at 3.005 GHz | 51.70% | 51.26 to 53.82% | 3.82% (2) | 1637ca2 | 189 s |
| ff, 0.665 V, 125 °C | 49.39% at 3.003 GHz | 49.50% | 48.18 to 50.20% | 1.82% (5) | ad1ea6e | 157 s |
| ss, passives 20% low | 49.37% at 2.991 GHz | 49.77% | 48.23 to 50.25% | 1.77% (5) | 1637ca2 | 176 s |
| ff, passives 20% high | 51.47% at 3.005 GHz | 49.99% | 50.12 to 52.29% | 2.29% (2) | 1637ca2 | 169 s |

The slow cold crossing misses the row by 0.82% (doc/failures/buffer_lvt_cold_crossing.md). The ring's own n0 sits 1.70% high there, and the lvt pair's trip point is 16 mV below the mid-swing and adds another 1.1%. Replaying the same n0 record into the replaced rvt/slvt chain gave 51.54% against 52.78% for the lvt chain (scratch deck, schematic), because that pair's trip point hardly moves with temperature.

At the fast hot crossing the ff preset codes give 2.21 GHz, so the bench first tunes the ring from one long tuning run (doc/failures/crossing_bench_starts.md) and reaches 3.0 GHz in band 21 at I = 38.

### Earlier buffers

Duty bench, schematic, rvt/slvt chain, a 6-fin rvt NMOS against a 5-fin slvt PMOS in the first two inverters (replaced because the specification names the kit's low-threshold devices; signoff sim of 74ea7fa).

| Corner | Nominal clk_out | n0 at its mid-swing | Seeds 1 to 8 | error_pct (seed) | CPU |
|---|---|---|---|---|---|
| tt | 50.52% at 2.999 GHz | 50.15% | 49.29 to 51.33% | 1.33% (2) | 466 s |
| ss | 49.89% at 3.002 GHz | 50.01% | 48.64 to 50.76% | 1.36% (5) | 457 s |
| ff | 50.61% at 3.000 GHz | 49.83% | 49.42 to 51.34% | 1.34% (2) | 526 s |

Duty bench, schematic, 2:9 lvt pair in both of the first two inverters (signoff sim of 2411c74, doc/failures/buffer_lvt_second_inverter.md).

| Corner | Nominal clk_out | n0 at its mid-swing | Seeds 1 to 8 | error_pct (seed) | CPU |
|---|---|---|---|---|---|
| tt | 52.56% at 3.001 GHz | 50.14% | 51.31 to 53.50% | 3.50% (2) | 157 s |
| ss | 51.37% at 2.999 GHz | 50.00% | 50.10 to 52.43% | 2.43% (2) | 176 s |
| ff | 52.67% at 2.999 GHz | 49.83% | 51.46 to 53.48% | 3.48% (2) | 163 s |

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
