# The loop bench's model read the ring 7.6 steps from the deck at tt

The loop bench presets the transistor run with the state that the model's cold start reaches, phase alignment included. Its first form took the phase offset straight from the model and moved it by the difference of the two EDGE_ROTATE values, 12 in the model's core and 3, 3 and 2 in the deck's logic at tt, ss and ff. At tt the transistor run then read P = +7.62 steps at the seed, and the lock flag fell at 41.3 ns. At ss P read -2 steps at the seed, clk_out drifted by 19.1 ps over the eight samples in lock, and model_error_pct read 37.5% (signoff sim loop at ae3d93e, schematic).

## Cause

The two cores place the wrap of e on different count steps, and the model's count step is not the deck's. The model counts every clk_out rise up to its retime instant, and the model bench's retime search reads -59.8 ps at every corner, the end of its window, while the retiming decides ckr on a ckv fall about half a DCO period from the lock point. The 9-step gap between the two rotations is that half period, so the model's offset does not carry over by a plain shift.

## Fix

Not fixed in the model yet (signoff/pending model_retime_instant). The loop bench now takes the model's lock point after phase alignment, places the ring there, and presets the deck's offset from the band run's formula for clk_out on fref_s, moved by that lock point. The static phase error therefore shows the deck holding the model's lock point, but the offset is still the bench's formula and not the product's alignment run on transistors.
