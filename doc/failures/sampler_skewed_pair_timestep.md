# Skewed sampler pair stopped the power bench's deck

With the sampler's pair skewed 12:4 over a 16-fin tail, the power bench stopped at tt with "Timestep too small" at 5.12 ns, about 100 ps after its second fref_s edge, with trouble at the reference driver's input node (signoff sim power, tt, commit ca7cf1b, schematic). The same deck with the 2-fin pair of the product in its netlist runs through its 17 ns, and with the 12:4 pair over an 8-fin tail it stopped at the same instant (standalone copies of that deck). The cause has not been found.

Fix: none yet. The product keeps the 2-fin pair, and the 12:4 pair stays an attempt, recorded with its tdc bench figures in doc/tdc_counter.md.
