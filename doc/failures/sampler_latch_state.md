# Hold latch gives the sampler an offset that follows its last state

The NAND hold latch of sample_flop takes sa and sb straight into its gates, and the gate that sa sees depends on whether q is high or low. Behind a track-and-hold, where the sense amplifier sees the held crossing level, the threshold moved by about 4.8 ps (72 mV at 15 mV/ps) between a rising and a falling input at a 0.25 V crossing, and by 0.2 ps at 0.35 V (scratch copy of the sampler bench with the track-and-hold sampler of 7378d33, tt, schematic). In the TDC the last state is the previous reference cycle's, so this is an offset that changes from cycle to cycle.

In the track-and-hold sampler of 7378d33, sa and sb drove one inverter each, and the inverters set a NOR latch. Its threshold was then the same for both input directions within the bench's 0.1 ps resolution at every crossing level tried.

That sampler was not kept. The product's sample_flop is still the 2-fin StrongARM with the NAND hold latch, so this fault is still in the product. Without a track-and-hold the StrongARM's inputs move through the decision, and the tdc bench reads a hysteresis of up to 0.8 ps in time, which it removes by taking each transition from the state before it (doc/failures/tdc_replay_latch_state.md). The fix stays open with the tdc_dnl row.
