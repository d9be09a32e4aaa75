# Short hold before the ring's release

Both runs of the loop deck hold the ring for 9 ns before the release on the third clk_ref rise, which
costs about 150 CPU seconds a run. Two attempts to shorten it failed.

## First attempt: edges 1 ns apart, uic start

We brought the first two reference edges 1 ns apart from 0.4 ns on, with reset released at 0.2 ns, so
that the ring started at 2.44 ns, in the band run and the transistor run alike. The logic only counts
those edges while the ring is held. The band run at tt then read a unit of -5.0 MHz: the setting with
two more loads ran faster than the one before it (2.9644 against 2.9544 GHz at I = 64). The ring ran at
2.885 GHz over the first nanosecond after the release and reached 2.96 to 2.97 GHz only two to three
nanoseconds later (loop bench, tt, signoff sim at 1788595, schematic).

The cause is the start. The deck starts with `uic` from the held run's node voltages, and ngspice
cannot take a start value for a device's internal nodes (the names with `#`, 2,090 of the deck's 2,735
vectors), so they start at 0 V. A hand run of the transistor deck of the signoff run of 3a16a5f at tt,
ring held for 10 ns, shows the jolt: vtop fell from 0.619 to 0.498 V within 0.2 ns, vfloor from 0.468
to 0.320 V and the integral weight from 0.544 to 0.405 V, and they came back over about 6 ns (0.617,
0.465 and 0.550 V at 6 ns). The same deck with the same `.ic` lines and no `uic` starts from an
operating point that ngspice solves with those nodes held. vtop, vfloor, the weights and the ring nodes
then stayed within 0.1 mV of their start values over the 9.5 ns of the hold, in 73 CPU seconds against
104 with `uic` (hand runs, tt).

## Second attempt: edges 1 ns apart, operating-point start

Every run of the deck then started from that operating point, with the ring released at 2.44 ns (commit
95c11c3, loop bench, signoff sim at tt, ss and ff, schematic). The band runs took 13% fewer Newton
iterations at tt (32,933 against 37,795), and band 23 read 0.10% to 0.14% faster than on the recovering
bias (2.98137 against 2.97710 GHz at I = 64). The loop failed at two corners:

- tt: the model's cold start on these band points stored a phase offset of +1.50 steps where the run of
  3a16a5f stored -8.02 (both hold clk_out within 5 ps of fref_s in the model), and the deck read P of
  +6.5 to +7.5 steps from the seed on, so the lock flag fell at 34.7 ns.
- ss: clk_out drifted from -5.4 to +36.6 ps over the eight samples in lock and P reached +2.12 steps,
  against the lock window of 2. The model from the same start moved from -11.2 to +13.3 ps. locked 0,
  phase error 20.3 ps, model agreement 79.9%.
- ff: locked, phase error 3.9 ps, drift 5.3 ps, model agreement 10.6%, 2,453 CPU seconds.

The model's phase alignment thus settles on offsets about half a turn apart on band points that differ
by 0.1%, the spread that doc/failures/model_figure_spread.md describes, and the deck's P follows only
one of them. The loop deck is back at the 9 ns hold with the `uic` start of 3a16a5f, whose figures hold
at every corner. A start without `uic` needs the model's alignment to select one lock point first.
