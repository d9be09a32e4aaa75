# Model bench over its CPU budget at ff

The model bench is allowed 15 CPU minutes (900 s) a corner. With the jitter estimate it takes 761 s at
tt, 890 s at ss and 1195 s at ff (`signoff sim signoff/caiven.toml model`, tt and ss at 5206a4a, ff at
ae2b903, schematic block runs and the model).

At ff the block runs alone take 882 s, because the ring runs there are held to a 4 ps step against
8 ps at tt and ss. The jitter part adds 312 s, of which the kicked ring run takes 230 s: 48 kicks a
cycle apart after three settling cycles, at 200 steps a cycle, on the ff band with the largest bank
word (114).

Not fixed yet. The kicked run can kick every node of a round within one cycle only if the fit still
separates their shifts, which needs kicks at least half a cycle apart, so spacing the kicks half a
cycle apart halves that run and no more. That alone leaves ff at about 1080 s, so the block runs at ff
must also shrink, for instance by measuring fewer bands at three codes where the band plan does not
need them. The dco and model benches are then run again at every corner to show that the figures did
not move.
