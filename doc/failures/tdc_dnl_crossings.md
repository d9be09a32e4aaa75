# TDC DNL at the crossings

The tdc bench misses the DNL row at every crossing, as it does at tt, ss and ff (0.918, 0.922 and 0.851 LSB in the CI run of ece42a6).

| Crossing | dnl_lsb (seed) | Nominal | Ring crossings alone | Commit |
|---|---|---|---|---|
| ss, 0.665 V, -40 °C | 1.032 (2) | 0.804 | 0.305 | e3a8880 |
| ff, 0.665 V, 125 °C | 0.843 (5) | 0.655 | 0.228 | ad1ea6e |
| ss, passives 20% low | 0.939 (2) | 0.753 | 0.251 | e3a8880 |
| ff, passives 20% high | 0.890 (7) | 0.686 | 0.276 | e3a8880 |

## Cause

The same as at the corners (doc/failures/tdc_dnl_open.md). The sampler decides later at the ring's low crossings than at its high ones, by 8.5 to 10.7 ps in the mean leads of the four runs (-7.0 and -17.7 ps at the slow cold crossing), which doubles the ring's alternate steps. The slow cold crossing has the widest gap and the worst figure.

## Fix

None. It waits for the sampler whose decision instant holds over common mode and corners.
