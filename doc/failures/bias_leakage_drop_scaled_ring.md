# vbp leakage drop of the scaled ring

With the ring scaled by three (a846a3b), the model bench at ss stopped in its first loop run: `caiven_model
bandwidth fcw=6` found no lock after the cold start, and every model row at ss went unmeasured
(`signoff sim signoff/caiven.toml model --corner ss`, model fed by schematic block runs).

The bias run gave vbp 201.75 mV with the bypass closed and 205.13 mV open, a drop of 3.39 mV against
1.13 mV for the first ring. The 1800 fins of load gate on vbp leak three times the current of the 600 of
the first ring through the same 1 Mohm filter resistor, while df/dvbp stays about the same (-24.19 GHz/V at
3.02 GHz), so the ring slowed by 2.71% after the bypass opened, with a time constant of 71.8 us. On the
run's own parameter file the model's cold start ended in cal_fail at FCW 6 and at FCW 12. With the step
alone set to -0.9% both locked, and at -1.8% FCW 12 still failed.

Fix: the filter resistor is now 333 kohm (times res_scale), which brings the drop back to that of the first
ring. The 50 pF capacitor was kept to save area, so the pole moves from about 3 kHz to about 10 kHz and the
time constant falls by three. On the same parameter file with the step at -0.904% and the time constant at
23.9 us, the model locked from cold at FCW 6 and 12 and relocked from 6 to 12 with 0.013% and 1.9 ps. The
model bench then measures the new filter itself (doc/jitter.md).
