# Model bench over its CPU budget at ff

The model bench is allowed 15 CPU minutes (900 s) a corner. With the jitter estimate it takes 761 s at
tt, 890 s at ss and 1195 s at ff (`signoff sim signoff/caiven.toml model`, tt and ss at 5206a4a, ff at
ae2b903, schematic block runs and the model).

At ff the block runs alone take 882 s. Their ring runs take a 4 ps longest step there against 8 ps at
tt and ss, and the unit and fine-code runs take about twice their tt CPU (170 and 105 s against 85 and
50 s). The jitter part adds 312 s, of which the kicked ring run takes 230 s (140 s at tt): 48 kicks a
cycle apart after three settling cycles, at 200 steps a cycle, on the ff band with the largest bank
word (114).

Not fixed yet. The kicked run can be shortened only a little, because the fit needs edges clear of
each kick's transient between two kicks, and 200 steps a cycle is the least for jitter. The block runs
at ff must therefore shrink as well, without dropping any band or code that the plan asks the bench to
measure. The dco and model benches are then run again at every corner to show that their figures did
not move.
