# Nearest band beyond the integral range

Band search only refused a target more than 13/256 from the nearest band. In the sequencer test a ring with 0.03% per integral LSB left the target 2.9% from the nearest band, inside that limit but beyond the ±1.9% the integral word can reach, so the loop never locked and recalibrated to the same band after every lock timeout.

After the integral count the sequencer now compares the band's error with 60 LSB at the measured LSB, and raises `cal_fail` beyond it (tests/rtl/sequencer_test.cpp, integral range narrower than the gap to the nearest band).
