# dco bench at ff: figures taken from a rerun

At ff twelve ring runs stopped with "Timestep too small" at the 8 ps step limit, among them cap words
157, 113, 107, 102, 97, 92, 87 and 83 (bands 8 and 10 to 16), and word 79 (band 17) at about 5.5 ps
near 3.5 GHz (dco bench, ff, signoff run of commit 8fd890d, schematic). The bench
then ran each of them once more at 2 ps, where all of them finished, and printed the first run's abort
as a note. signoff takes a bench whose output reports an abort as one that gave no value, so band_low,
band_high and band_overlap had no figure at ff, and band_low, which is not pending, failed the run.

The edges at ff are faster than at tt, so the step that holds at tt is too long there. The bench now
sets its longest step by corner, 8 ps at tt and ss and 2 ps at ff, and a run that stops fails the
bench instead of being run again.
