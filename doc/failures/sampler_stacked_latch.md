# Sampler with stacked complementary inputs did not regenerate

We tried a sampler in which each ring node drove an NMOS and a PMOS input device stacked under the two halves of a cross-coupled inverter latch, with the outputs equalized while the clock is low. The aim was an input stage that stays strong at every common mode.

It failed when the two inputs were far apart (one node near 0.1 V, the other near 0.7 V). Each latch inverter then had only its pull-up or only its pull-down path, so the outputs drifted to about 0.2 V and never regenerated (stand-in ring at 3.1 GHz, tt, schematic).

We returned to an NMOS StrongARM with a NAND hold latch, which resolves at every input pair the ring produces. Its common-mode dependent sampling instant is listed as an open problem in the TDC and counter notes.
