# Cold start at tt ends in cal_fail from a few start phases

The model bench's parameter file at tt (signoff sim model at 11a15ac, schematic block runs) locks at FCW 6 and 12 from every one of the 16 start phases. Copies of it with every band point shifted at random by up to 1e-7 (tools/model_spread.py, seed 1) do not: the cold start at FCW 12 ends in cal_fail from start 5 (clk_out 5.625 steps after fref_s at the ring's start) in files 1 and 3, and from starts 3 and 4 in file 4. File 2 and the unshifted file lock from all 16. The bandwidth and relock runs of those files stop with "no lock after the cold start" and "no lock at the first level". At ss and ff all five files lock.

## Cause

Not found here. The failure depends on where the ring starts and on changes of the band points far below any real change, which points to a count or comparison in band search or gain normalisation that depends on the ring's start phase. The same kind of failure was seen at ss with every band point scaled by 0.9965.

## Fix

It belongs to the logic. The model bench does not work round it, and the five files of the spread keep it in view: `python3 tools/model_spread.py FILE bandwidth fcw=12 --trials 5` prints each failed file, and `caiven_model FILE cold-start fcw=12 phase=P` repeats a single start.
