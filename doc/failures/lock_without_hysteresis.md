# Lock flag without hysteresis

The first lock detector cleared its count on any cycle with |P| over 2 steps, as the earlier lock indication did. Loss of lock, however, only acts on a locked loop, so in the sequencer test a reference phase step of 8 steps and a slow frequency drift both cleared `locked` at once and never raised a loss. The level was not recalibrated, and with the drift the integral word sat at its clamp until the lock timeout.

Once locked, the count is now cleared only by a loss condition (|P| over 6 steps for 4 cycles, a clamp, or three invalid words), by a level change or by a new seed. tests/rtl/sequencer_test.cpp covers the phase step, the drift to the clamp and the invalid words.
