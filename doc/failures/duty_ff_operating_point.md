# Duty bench at ff: no operating point for the nominal ring

With the latch buffer the duty bench stopped at ff before its first seed (duty bench, ff, 00e4530, schematic). The nominal ring at the ff preset codes found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, with singular-matrix warnings on the drains of the ring's buffer and in_int dummies and of a weight_dac branch, and the transient stopped on "timestep too small" at cap0. The same bench ran at tt and ss.

## Cause

With the ring held, n0 is high and n1, n7 and n8 are low (0.13, 0.10 and 0.25 V at ff). The set NAND is then off because n7 is low, and the reset is off because n8 and n1 are both low, so only the 1-fin keeper holds the latch. The held deck therefore has three DC solutions: the latch high, the latch low, and the keeper's balance point with the latch and the whole inverter chain at mid-supply.

We solved the buffer alone at the held node voltages of the ff ring (scratch decks, ff, schematic of 00e4530). With the tile load only it converged at once to the latch high. With ref_retime clocked from ground beside it, gmin stepping ended on the balance point (latch, b1, b2 and b3 all near 0.35 V, clk_out at 0.37 V). In the whole ring deck none of the stepping methods converged. A nodeset does not help, because ngspice drops it once it falls back to stepping. Nodesets on every node, taken from the ring without the buffer and from the buffer alone, had not converged after 4 minutes while the latch was free.

The tries recorded before the cause was known are kept here:

| Deck | Operating point |
|---|---|
| bdf0ac6 ring and inverter chain | found in 7 s |
| new ring, inverter chain, 2:2 dummies with 12-fin loads on n1, n7 and n8 | found |
| new ring and latch buffer | not found |
| the same with a nodeset of 0 V on the latch node | not found |
| the same without the keeper | not found, stopped by hand in gmin stepping |
| the same with a nodeset on every buffer node at its held value | not found, stopped by hand in source stepping |

Without the keeper the latch node is held by leakage alone, which is no better defined.

## Fix

Every deck that solves the held ring's operating point with out_buffer now holds the latch high while the point is solved. High is where gmin stepping had left it at tt and ss (clk_out at vdd at the start of the tt record of 00e4530), and it is a true DC state, since the keeper holds it. A source on the latch carries 0.45 nA at ff.

- A transient (the tdc and duty ring run, the dco and model ring runs, the power run) sets `.ic v(xbuffer.latch)={vdd}`. Without `uic`, ngspice holds the node there only while it solves the start, then lets it go.
- An `op` ignores `.ic`, so the held points of the dco and model benches take a source on the latch instead. These points are found in two runs. The ring is first solved without out_buffer, then the whole deck is solved with Newton started from that point and the buffer's held levels. At ff the dco bench's held point at I = 0 had failed in every stepping method with the latch held, and started this way it converged without stepping in 1.3 s.

The ff duty deck of 00e4530 with the `.ic` found its start in 7 s. Once past the start, seed 2's first tuning run stopped with "timestep too small" 0.6 ns after the release at its 4 ps step (duty bench, ff, 9cbde2e). The same deck ran at 3 ps and at 2 ps, so tuning runs at ff now take the 2 ps record step, which the dco and model benches also take at ff (below). tt and ss keep 4 ps.

The duty bench then ran at ff (53981ba, schematic). The worst error was 1.32% at seed 6, and doc/duty.md gives the figures.

The held latch also changed the start at tt, although the latch itself started high there before. The samplers' hold latches are bistable in the held ring as well. Against the same deck without the `.ic`, the new path through the operating point left flops 5 and 7 in the other state and flop 8 decided where it had been balanced. Seed 6's tuning run then stopped with "timestep too small" at 36 ps, 6 ps into the 10 ps release at its 4 ps step (duty bench, tt, 04c53d4). The same deck ran with a 50 ps release and with a 3 ps step, so tuning runs now release over 50 ps at every corner, as ff already did. This only delays the ring's first edge, and record runs keep the 10 ps release.

In the dco bench, once the held point was found, band 0 at I = 64 stopped 2.2 ns into its ff run at a 4 ps step (dco bench, ff, 2d74a91). It ran at 2 ps by hand, so the dco bench now limits its ff step to 2 ps. The model bench stopped the same way in band 1 at I = 64 (model bench, ff, bench code of 712630c) and takes 2 ps at ff as well.

## Runs after the fix

| Bench | Corner | Commit | Result | CPU |
|---|---|---|---|---|
| duty | ff | 53981ba | 1.32% at seed 6 | 508 s |
| duty | tt | 712630c | 1.27% at seed 1 | 512 s |
| duty | ss | 712630c | 1.63% at seed 1 | 417 s |
| tdc | ff | 53981ba | dnl_lsb 0.878 at seed 2 | 649 s |
| tdc | tt | dd841f7 | dnl_lsb 0.960 at seed 2 | 645 s |
| dco | ff | 04c53d4 | band_low 1.370 GHz, band_high 6.764 GHz, overlap 47.7% | 1426 s |
| power | ff | bench code of 712630c | 4.94 mW at 3.012 GHz | 259 s |
| power | tt | baa1035 | 3.14 mW at 3.003 GHz | 124 s |
| model | ff | dd841f7 | every printed row met, no jitter_ps printed | 1404 s |

Every run is a signoff sim of the schematic. The tdc row misses its limit as it did with the inverter chain (doc/tdc_counter.md).

## Open

The dco bench at tt stopped in band 0 at I = 0 with "timestep too small" 144 ps into its run at the 8 ps tt step, after its held points had converged (dco bench, tt, baa1035). The same deck also stopped without the `.ic` on the latch, and it ran at 4 ps (by hand). So the latch buffer needs a shorter dco step at tt as well, and most likely at ss. The bench has not been changed or run again for this, and the dco, model and tdc benches have not been run at ss with this buffer.

## After the latch

The latch buffer was replaced by a static inverter chain (doc/failures/latch_buffer_timestep.md). The chain has one DC state with the ring held, so the `.ic` and the latch source were removed. The held points of the dco and model benches are still found in two runs, with the chain's held levels as the start of the buffer, because the whole deck at ff had failed in every stepping method for some codes and this was not tried again without the two runs.
