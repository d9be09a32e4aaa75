# Bench starts sized for the three corners stopped at the crossings

The first run of the crossings stopped four benches before any figure, each on a setting that had been sized or found at tt, ss and ff alone (make crossings, schematic).

| Crossing | Bench | Stop | Commit |
|---|---|---|---|
| ff, 0.665 V, 125 °C | duty, tdc | the record window at the preset held fewer than two ring periods | 38839f1 (duty) |
| ff, 0.665 V, 125 °C | dco | band 16 at I = 0 gave 2 rising edges in its window | ad1ea6e |
| tt, 0.735 V | dco | band 0 at I = 0 stopped with a time step too small on cap0 at 40 ps, the end of the release edge | ad1ea6e |
| ff, passives 20% high | dco | the held ring without its buffer found no operating point at I = 0 (gmin, source stepping and the transient op all failed) | ad1ea6e |

## Cause

At ff with 0.665 V and 125 °C the ring runs about a quarter slower than at the ff corner. The tdc and duty benches start from the ff preset codes (band 14, I = 80), which give 2.20 GHz there in a tuning run, and a record window is sized for a ring within 1% of 3.0 GHz. The dco bench sizes each window from a speed estimate per corner name (1.5 to 1.3 times the typical table at ff), and the ring ran slower than the window allowed.

At 0.735 V the tt devices switch about as fast as at ff, and the 8 ps step limit of tt stopped at the release as it had at ff before its limit went to 4 ps (doc/failures/ff_timestep_rerun.md). By hand the same deck passed at a 4 ps step and stopped again at 8 ps with a 50 ps release edge.

With the bias resistors 20% high the held ring at I = 0 has no operating point that stepping reaches from zero. Newton started from the point at I = 64, which converged, found it after dynamic gmin stepping (scratch deck, schematic).

## Fix

- The tdc and duty benches run one tuning run long enough for a ring at 1.5 GHz where the first run holds fewer than two periods, and tune from there. At ff with 0.665 V and 125 °C the nominal ring went from 2.20 GHz (band 14, I = 80) to 2.9986 GHz (band 21, I = 38) in four more runs.
- The dco bench runs a window that gives fewer than three rising edges once more at twice its length. Eight windows took it at ff with 0.665 V and 125 °C.
- The dco bench takes a 4 ps step limit at every corner where vdd is 0.735 V.
- Where the held point of a code fails, the dco bench starts it again from the held point at I = 64, leaving out the weight nets and the buffer.

Each change acts only where a bench used to stop, and the three corners never stopped there, so their decks and figures are the same as before and were not run again.
