# lvt buffer missed the duty row at the slow cold crossing

With out_buffer built from lvt devices alone (a 2:9 input pair and a 3:8 second inverter), the duty bench meets the row at tt, ss and ff with 1.76%, 2.06% and 2.05%. At the slow process with 0.665 V and -40 °C it gave 52.81% without mismatch and 3.82% at worst over seeds 1 to 8, against the row's 3% (signoff sim, duty, ss with temp = -40, 38839f1, schematic, 242 CPU s).

## Cause

Two shares add up. The ring's own n0 sits at 51.70% at its mid-swing at that crossing, where it sits within 0.2% of 50% at the three corners. The lvt input pair then trips at 0.359 V against a mid-swing of 0.375 V, because its trip point falls 37 mV from 125 to -40 °C at the ss process while the mid-swing moves 3 mV. That adds about 1.1% of duty. Replaying the crossing's nominal n0 record into the chain alone (scratch deck, schematic) gave 52.78% for the lvt chain and 51.54% for the replaced rvt/slvt chain, whose trip point moves 1 mV over the same range.

## Attempts

Replays of the four nominal records (tt, ss, ff and the slow cold crossing) into 12 lvt chains, with 2:9 to 2:12 input pairs and 2:9, 3:8, 3:9 and 4:8 second inverters, left 3.5 to 4.2% between ss at 125 °C and ss at -40 °C without mismatch. Mismatch adds about 1.3% below and 1.0% above the nominal figure, so no chain of that family puts both within 3% with any margin. Pairs of 40 nm devices that trip near 0.39 V at tt fell by the same 35 to 39 mV over temperature.

## Open

The crossing stays listed as a miss. A buffer that takes both edges of clk_out from rising node edges (set on the n0 rise, reset on the n8/n1 interpolation) does not depend on a trip point, but its latch stopped ngspice at the step limits of the dco, model and loop benches (doc/failures/latch_buffer_timestep.md). The ring's own 1.7% at the crossing needs a look in the ring as well.

The crossings run by make crossings gave the same 3.82% at the slow cold crossing (signoff sim at 1637ca2, 189 CPU s). The fast hot crossing (ff with 0.665 V and 125 °C) first stopped because the ring at the ff preset codes runs at 2.21 GHz there (doc/failures/crossing_bench_starts.md). Tuned from a longer first run it gives 1.82% (seed 5, signoff sim at ad1ea6e, schematic), within the row.
