# Cold start at tt ends in cal_fail from a few start phases

The model bench's parameter file at tt (signoff sim model at 11a15ac, schematic block runs) locks at FCW 6 and 12 from every one of the 16 start phases. Copies of it with every band point shifted at random by up to 1e-7 (tools/model_spread.py, seed 1) do not: the cold start at FCW 12 ends in cal_fail from start 5 (clk_out 5.625 steps after fref_s at the ring's start) in files 1 and 3, and from starts 3 and 4 in file 4. File 2 and the unshifted file lock from all 16. The bandwidth and relock runs of those files stop with "no lock after the cold start" and "no lock at the first level". At ss and ff all five files lock.

## Cause

The frequency counter unwrapped the first difference of a count against half the median of five pair sums, which a count slipping on two samples in three reads a whole cycle low (doc/failures/count_slips_two_in_three.md). The start phase and the tiny shifts decide where the ring's edges fall against the retime point, and so which counts slip. The same fault ended the ss file scaled by 0.9965 in cal_fail.

## Fix

The counter now unwraps against the mean of the first eight differences (85cea47). With it the five files of the same spread at tt lock from every start phase at FCW 12 and give a bandwidth of 4.13 to 4.19 MHz and a peaking of 0.41 to 0.43 dB (`python3 tools/model_spread.py FILE bandwidth fcw=12 --trials 5 --seed 1` on the parameter file of that run, model at 50b0859). `caiven_model FILE cold-start fcw=12 phase=P` repeats a single start.
