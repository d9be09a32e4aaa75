# Stale codes of a level not visited during a drift

Write-back keeps the codes of the level that ran during a drift of the ring. Every other level held
the word of its own last visit. In the model's level-switching run the ring slows by 0.5% over 12 us
while level 6 (FCW 12) runs, and the run then changes to level 7, also at FCW 12, whose word is from
before the drift. On the committed ss parameter file the running word moved 4.37 LSB, and the change to
level 7 read +0.058% and -149.2 ps at 0.5 us (`caiven_model levels`, model at 7397c04). On the nominal
figures it read +0.36% and -23.7 ps, with the frequency outside 0.1% until about 500 ns. The model
bench printed 0.154% and 99.6 ps at tt, 0.047% and 97.7 ps at ss and 0.433% at ff (CI run of 7002b45),
while its relock rows took the worst of the plain switches alone and read 0.016% and 2 to 4 ps.

The cause is that the integral word is held at the stored one for the 32 updates of the gear, and only
the proportional path pulls against the 0.5% while the phase runs off. The integral path then takes
the rest with its own time constant of about 110 cycles.

We fixed it by carrying the drift into every level (the logic note, Level changes). The sequencer keeps
the ring's drift D as a fraction of its frequency. A level left in lock adds its word's move since its
start to D, through its own integral step as its calibration measured it, and a level loaded from its
codes takes the drift since its own store through its FCW and g_I. Loading the stored word of a level
not visited since is then close to what that level would have written back. The integral word is still
held through the gear, so the plain switches keep their figures.

A carry of every write-back at first moved the plain switches too. In the Verilator sequencer test the
written-back words spread by up to 0.03 LSB about their start with no drift at all, from the fine
window's cycle and the dither, and the change from FCW 11 to 12 then read 0.1163% on its one cycle at
0.5 us against -0.0115%. A carry under a quarter LSB is now left out of the loaded word but kept in the
level's start, so a drift below it is neither loaded nor counted twice. The drift revisit of that test
still reads 0.1025% on its one cycle with the stored word loaded exactly, against -0.0009% as the mean
of the next 16 cycles, which is the single-cycle reading of signoff/pending sequencer_cycle_frequency.

With the carry (model at 2513dfa) the nominal figures read +0.0047% and +8.6 ps for the level at the
same FCW and -0.0052% and +9.5 ps for a level at FCW 7, and the committed ss file -0.0005% and +17.4 ps
and -0.0007% and +24.0 ps. The relock rows now take every judged switch, the drift case's included.

In the model bench at 917e0a0 the level at the same FCW reads 2.4, 1.3 and 1.4 ps at tt, ss and ff, but
the change to the level at FCW 7 misses the 30 ps row at two corners. At tt it reads 69.7 ps: the carry
moved its word by 5.6 LSB where the level settled 8.6 LSB from its store. The carry takes each level's
K from the calibration's count at mid code (I = 48 to 80), while that level runs at codes 75 to 84 of a
band that the model holds piecewise linear through I = 0, 64 and 127, so its local K is well below the
secant. At ff it reads 215.7 ps: the level's stored word was 121.9 and the drift needed about 7 LSB
more, beyond the band's last code, so the word stopped at I = 127, the level lost lock and calibrated
again onto another band. Letting the integral path run through the gear after a carried load brought
tt to 57.9 ps and left ff unchanged (trial, not kept).

We repaired both in the calibration (commit 79d62e2). Band search already counts the chosen band at
mid code, so that count, taken four times over for the long window, splits the gain counts into the
slope from 48 to 64 and the slope from 64 to 80. A level whose band is below the target locks above mid
code and takes the upper slope, the others the lower. Both the word-to-D gain and the carry use that
slope, the carry through its own gain g_c = K_nominal/K_side, which the divider works out while the unit
counts run, so the calibration takes no longer. g_I still comes from the whole step, so the loop gain and
the plain switches are unchanged.

The calibration also predicts the lock code from the mid-code count and the slope of its side. When it
lies more than 40 LSB from mid code and the neighbour band across the target, which band search always
counted, predicts a code nearer mid, the gain counts are taken again on the neighbour. By the bench's
tuning points this takes the level at FCW 7 at ff from band 3 (code 116 predicted, 122 in lock) to band 4
(about code 30), and no other level of the bench lies beyond 40 LSB at any corner.
A band change at the carry itself would need the band step at the lock code and g_I of the other band.

In the model bench at 79d62e2 (signoff sim, schematic block runs, model) the level at FCW 7 after the
drift reads +0.0045% and -0.7 ps at tt, -0.0095% and +0.1 ps at ss and +0.0083% and -2.1 ps at ff, the
level at the same FCW -3.3, +1.6 and -1.1 ps, and the revisit -2.4, +1.1 and -1.5 ps. The relock rows
read 0.0157%, 0.0162% and 0.0146% and 3.7, 2.1 and 3.0 ps at tt, ss and ff, every judged switch within
them. A bench run of 2022688 just before, with the same command, read 74.1, 24.2 and 134.0 ps for the
level at FCW 7. The carry is still exact only where a band is straight on each side of mid code, as the model's
bands are, and a band that bends elsewhere would need a count about the level's own lock code.
