# Latch out_buffer stopped ngspice at the bench step limits

The latch out_buffer (set on the n0 rise, reset from an interpolation of the n8 and n1 rises) centred the duty cycle, but ngspice could not run it at the step limits of the dco, model and loop benches. The dco bench at tt stopped in band 0 at I = 0 with "timestep too small" (doc/failures/dco_tt_latch_buffer_timestep.md), and at ff the dco and model benches only ran at 2 ps.

## Cause

The transient stops with a time step of 1e-23 s exactly when the reset pulls the latch down, and cutting the step does not get it past that point. Every deck in which the pull-down could still act stopped, except one whose reset edge was slowed by added capacitance, and every deck in which it could not ran. The stiff point is therefore the latch fall through its two-device stack. Integration method, iteration limits, gmin, xmu, the keeper and the stack wire caps did not change that. We did not find which model term makes the point stiff.

## Hand runs

The dco bench's band 0, I = 0 deck at tt was run by hand at its 8 ps limit (`ngspice -b X.sp < /dev/null` in /work/exp/dcott, schematic, the ring and cells of the wire-load branch), each with one change to the latch buffer or to the options.

| Deck | Change | Result |
|---|---|---|
| mainring, probe | none (main's ring, or with every buffer node saved) | stopped at 143.6 ps |
| gmin, itl4 | gmin = 1e-15, itl4 = 40 | stopped at 143.6 ps |
| gear | method = gear | stopped at 63.6 ps |
| xmu0.3, xmu0.45 | xmu = 0.3, 0.45 | stopped at 63.6 ps and 25.6 ps |
| fix | wire caps on the set and latch stack nodes | stopped at 143.6 ps |
| nokeep | no keeper | stopped at 1.423 ns |
| nodelay | no reset delay inverters | stopped at 1.420 ns |
| n8only | reset from n8 alone | stopped at 1.358 ns |
| pd4 | 4-fin set device in the pull-down stack | stopped at 852 ps |
| nochain | no inverter chain behind the latch | stopped at 856 ps |
| noset | set held high, its NAND removed | stopped at 143.6 ps |
| sc | 1 fF on set, reset_b and the latch | stopped at 2.712 ns |
| nopd | no latch pull-down | ran through |
| noreset | no reset path | ran through |
| rc | 1 fF on the three reset delay nodes | ran through |
| old | the first inverter chain in place of the latch, on main's ring | ran through |

Only the decks without the pull-down's action ran. The rc deck ran as well, but its slower reset moves the edge that sets the duty cycle, so it is no fix. A shorter step worked (4 ps at tt, 2 ps at ff), at a higher CPU cost for every ring run.

## Fix

out_buffer is now a static inverter chain whose first two inverters are an rvt NMOS of 6 fins against an slvt PMOS of 5 fins (doc/duty.md). Its first inverter trips within 4 to 13 mV of the ring node's mid-swing at every corner, which the 2:2 inverter of the first chain missed by 51 to 71 mV. With the latch gone, the `.ic` that held it during the start and the source that held it in the held-point runs were removed from the benches.

The same hand deck with the new buffer inlined in cells.spice ran through to 3.98 ns at the 8 ps limit in 37 s of CPU, with n0 at the 1.28 ns period of the first chain's run (/work/exp/chain_trials/wire.sp, tt, schematic of out_buffer at 74ea7fa). The dco bench then ran through at tt at its 8 ps limit, band 0 at I = 0 in 21.8 s of CPU, and gave band_low 0.785 GHz, band_high 4.990 GHz and an overlap of 49.0% in 13.5 CPU minutes (signoff sim, tt, 74ea7fa, schematic). The model bench ran through at tt as well, at the same limit and with no ring rerun, in 1208 CPU s (signoff sim, tt, 74ea7fa).
