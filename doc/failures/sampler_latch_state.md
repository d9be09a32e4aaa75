# Hold latch gave the sampler an offset that followed its last state

The NAND hold latch took sa and sb straight into its gates, and the gate that sa saw depended on whether q was high or low. Behind a track-and-hold, where the sense amplifier sees the held crossing level, the threshold moved by about 4.8 ps (72 mV at 15 mV/ps) between a rising and a falling input at a 0.25 V crossing, and by 0.2 ps at 0.35 V (scratch copy of the sampler bench, tt, schematic). In the TDC the last state is the previous reference cycle's, so this is an offset that changes from cycle to cycle.

sa and sb now drive one inverter each, and the inverters set a NOR latch. The threshold is then the same for both input directions within the bench's 0.1 ps resolution at every crossing level tried.
