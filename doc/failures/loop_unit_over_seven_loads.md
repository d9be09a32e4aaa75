# Proportional unit taken over seven loads

The band run took the proportional unit from 7 and 14 loads at the middle code, and gave 4.87 MHz at
tt and 9.66 MHz at ss (loop bench, standalone, two-run attempts). In the transistor run at ss the loop
then pulled back from a 5-step reference step at about 0.37 MHz a step, against the 1 MHz a step that
g_P was set for, since the loop only moves the loads next to the seventh. The unit is now taken from 7
and 9 loads, the loads that the loop moves near lock.
