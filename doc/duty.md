# Duty cycle of clk_out

clk_out takes both of its edges from rising ring nodes, so neither the threshold of a gate nor the shape of a node edge sets its duty cycle. out_buffer sets a latch on the n0 rise and resets it halfway between the n8 and n1 rises, which fall 8 and 10 eighteenths of a period after n0. The latch drives four inverters in fanout three (2, 6, 18 and 54 fins a side) into 20 fF of tile clock root.

| Port | Use |
|---|---|
| n0 | set, through a NAND with n7 |
| n7 | ends the set pulse 7/18 of a period after the n0 rise |
| n8, n1 | reset, through two inverters with a shared output |
| out | clk_out |

Each input takes 2 fins a side, the same gate load as the buffer dummy that the ring places on n2 to n6, so the TDC still sees nine evenly loaded nodes.

The set pulse is low while n0 and n7 are both high, and the latch pull-down sits in series with a device gated by the set node, so set and reset never fight. Between the pulses a 1-fin keeper holds the latch.

The shared node of the n8 and n1 inverters does not cross at the midpoint of the two rises, because n1 only falls to about 0.10 V and its PMOS is weaker than the rising n8's NMOS. The set path through the stacked NAND is also slower than the reset path. We balanced the two with two extra inverters in the reset path and a 3-fin set device in the pull-down stack. The balance rests on gate delays, so it must be checked at every corner, and it was set at 3.0 GHz. A replay of the tt ring nodes stretched in time to 1.5 GHz gave 48.6% (a scratch deck, not a project bench). doc/failures/buffer_threshold_duty.md describes the inverter chain that this buffer replaced.

## Duty bench

benches/bench_duty.py reuses the tdc bench's ring run. The real dco_ring runs with bias_mirror, both weight_dac, a logic_driver on every code input, the tdc_sampler on every node, and out_buffer into the tile clock root and ref_retime's clock input. The nominal ring runs at the corner's preset codes. Each of the 8 mismatch seeds (a threshold offset on every device, sigma 20 mV/sqrt(nfin), seeds 1 to 8) is tuned from the nominal codes to within 1% of 3.0 GHz, as the tdc bench tunes it. Nothing is trimmed.

Each device draws its offset from its own stream, named by the seed and the device path, so a netlist edit leaves the offsets of the other devices as they were. The inverter chain runs below drew one stream in the sorted order of the paths, so their seeds are different samples from those of the latch buffer and are compared only by their spread.

The ring starts from its held operating point, so the first period is left out. While that point is solved the buffer's latch is held high with `.ic`, because the held ring turns off both set and reset and leaves the latch to its keeper (doc/failures/duty_ff_operating_point.md). caiven_measure reads the duty cycle of clk_out at vdd/2 over the one whole cycle that follows, and n0's own duty at its mid-swing over the same window. An earlier version of the bench read two cycles, and the two agreed within 0.02% at every corner and seed (commit 3f98772).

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

Duty bench, schematic, latch buffer.

| Corner | Commit | Nominal clk_out | n0 at its mid-swing | Seeds 1 to 8 | error_pct (seed) | CPU |
|---|---|---|---|---|---|---|
| tt | 712630c | 49.62% at 3.025 GHz | 49.96% | 48.73 to 51.05% | 1.27% (1) | 512 s |
| ss | 712630c | 49.25% at 2.993 GHz | 49.79% | 48.37 to 50.76% | 1.63% (1) | 417 s |
| ff | 53981ba | 49.43% at 3.024 GHz | 49.67% | 48.68 to 50.71% | 1.32% (6) | 508 s |

The row asks for at most 3% at every corner and the stretch row for 1.5%. Every corner meets the row, tt and ff also meet the stretch, and ss misses it by 0.13%. Without mismatch the buffer sits 0.38% (tt), 0.75% (ss) and 0.57% (ff) below 50%, so a reset about 1 ps later would likely bring ss inside the stretch at a small cost at tt. The ff run tunes at a 2 ps step where tt and ss tune at 4 ps. The ff decks are the same at 712630c, whose change to the tuning release touched tt and ss only. At tt and ss the start with the latch held and the 50 ps tuning release gave the figures of 00e4530 again, except that seed 2 at tt tuned one code higher (51.05% against 51.06%).

Most of the spread comes from the buffer's own inputs. We replayed the recorded tt nodes of the nominal ring into the buffer alone (a scratch deck, not a project bench, schematic of 15dbd6e) with 20 draws of offsets on its own devices, which gave a sigma of 0.85%. The devices that time the edges (the NMOS on n0 and n8 and the PMOS on n1) have 2 fins, and each moves the duty by 0.3 to 0.4% per sigma, because a 14 mV offset shifts its crossing by about 1.3 ps on a 10.5 mV/ps node edge. Larger input devices would need larger dummies on every node.

Duty bench, schematic, inverter chain (the previous buffer).

| Corner | Commit | Nominal clk_out | n0 at its mid-swing | Seeds 1 to 8 | error_pct (seed) | CPU |
|---|---|---|---|---|---|---|
| tt | bdf0ac6 | 54.03% at 3.024 GHz | 49.94% | 51.90 to 57.40% | 7.40% (6) | 301 s |
| ss | 3f98772, two cycles | 54.22% at 2.990 GHz | 49.78% | 51.61 to 58.08% | 8.08% (6) | 395 s |
| ff | 3f98772, two cycles | 53.47% at 3.023 GHz | 49.66% | 51.61 to 56.43% | 6.43% (6) | 378 s |

At tt mismatch moved clk_out by -2.1% to +3.4% from its nominal figure, more than twice as far as it moved n0 itself (-1.1% to +1.5%).
