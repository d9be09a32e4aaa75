# Short hold before the ring's release

Both runs of the loop deck held the ring for 9 ns before the release on the third clk_ref rise, which
cost about 150 CPU seconds a run. We tried bringing the first two reference edges 1 ns apart from
0.4 ns on, with reset released at 0.2 ns, so that the ring started at 2.44 ns, in the band run and the
transistor run alike. The logic only counts those edges while the ring is held.

The band run at tt then read a unit of -5.0 MHz: the setting with two more loads ran faster than the
one before it (2.9644 against 2.9544 GHz at I = 64). The ring ran at 2.885 GHz over the first
nanosecond after the release and reached 2.96 to 2.97 GHz only two to three nanoseconds later. The
first setting's window opens 1 ns after the release and took in 2.926 GHz over its first nanosecond,
so it read low by more than the 0.3% that two loads are worth (loop bench, tt, signoff sim at 1788595,
schematic). With the 9 ns hold the unit read 4.29 MHz, near the dco bench's single switch.

## Cause

The loop deck started with `uic` from the held run's node voltages. ngspice cannot take a start value
for a device's internal nodes (the names with `#`, 2,090 of the deck's 2,735 vectors), so with `uic`
they started at 0 V. A hand run of the transistor deck of the signoff run of 3a16a5f at tt, ring held
for 10 ns, shows the jolt: vtop fell from 0.619 to 0.498 V within 0.2 ns, vfloor from 0.468 to
0.320 V and the integral weight from 0.544 to 0.405 V, and they came back over about 6 ns (0.617,
0.465 and 0.550 V at 6 ns). The ring's own nodes moved as well, which had first been read as the held
run ending on ring nodes near 0.5 V.

## Fix

The same deck with the same `.ic` lines and no `uic` starts from an operating point that ngspice solves
with those nodes held, which sets the internal nodes too. It took one step: vtop, vfloor, the weights
and the ring nodes stayed within 0.1 mV of their start values over the 9.5 ns of the hold, and the run
cost 73 CPU seconds against 104 with `uic` (hand runs, tt, same deck). Every run of the loop deck
(band run, transistor run, `make loop`) now starts that way, and the reference edges up to the release
come 1 ns apart from 0.4 ns, so the ring starts at about 2.44 ns.
