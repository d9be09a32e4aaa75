# Track-and-hold sampler without a boost decided late at low crossings

The first track-and-hold sampler held each node on a plain capacitor and compared the held nodes with the NMOS StrongARM. After a 0.25 V crossing the input pair of the sense amplifier sat near its threshold, so it decided slowly and sometimes not before the clock fell. The decision instant then depended on the input direction, -7.9 ps against +12.5 ps at a 0.25 V crossing with a stronger clock inverter (scratch copy of the sampler bench, tt, schematic). The two switch halves also opened apart. The PMOS half follows fref_s and the NMOS half waits for an inverter, which made the decision instant 3 ps later at a 0.25 V crossing than at 0.45 V.

The boosted sampler of 7378d33 gave the held node a capacitor whose other plate is driven by the sense amplifier's clock, which lifts both held nodes of a pair by about 0.1 V before the sense amplifier starts. Its NMOS switches were driven by an inverter skewed to a low threshold, and its PMOS switch was six times the NMOS one, which brought the two halves within 1.6 ps of each other at tt from 0.25 to 0.45 V on the sampler bench.

That sampler was not kept, and it never went through the tdc bench. The product's sample_flop is the StrongARM without a track-and-hold, whose decision comes 14.9 ps after fref_s at the ring's low crossings against 5.5 ps at the high ones (doc/tdc_counter.md), the largest share of the tdc_dnl figure. A sampler whose decision instant is flat over the crossing levels at every corner is still to be built, with the tdc_dnl row.
