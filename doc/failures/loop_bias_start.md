# Ring never started in the loop decks with the filtered bias

With the replica bias and its 3 kHz vbp filter, the first open-loop runs of the loop deck at tt and ss
showed clk_out flat at 0 V and n0 at 33 mV for the whole 23 ns, and the band search stopped with too few
edges (loop bench, standalone runs at commit d4a039e). The deck starts with `uic` from 0 V on a ramped
supply. The 50 pF filter capacitor goes from vbp to vdd, so the ramp lifts vbp with vdd and turns the
loads off. Even with the bypass closed, vbp then needs about 0.1 us to come down, longer than a run.

An operating point of the whole deck did not converge (gmin, source stepping and the transient
operating point all failed at tt), while one of the bias block with both weight DACs converges at once.

The loop, open-loop and power decks now take vbp, vtop and vfloor from that operating point at the
corner and start them there with `.ic`. vbp starts at its value less vdd, because its capacitor holds
that voltage from vdd while the supply ramps.
