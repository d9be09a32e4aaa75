# Power bench stops on KLU with the group ammeters

The power bench splits the supply of caiven_analog into four groups (ring with bias and DACs, samplers
with counter and retiming, output buffer, logic drivers), each fed from vdd through its own 0 V source.
Its first deck with the split, at tt in band 23 at I = 36, stopped with a time step too small 0.158 ns in,
before the ring was released (signoff sim at c48580d, schematic). The same deck with the four sources
removed ran through on KLU and read a supply current of 12.592 mA.

The operating points of both decks agree on every node, so the circuit is the same and the difference
is numerical. With KLU the deck also stopped with abstol raised to 100 pA (0.152 ns) and with a 2.5 ps
step limit (0.164 ns), each time on another node. On the sparse solver the split deck runs through and
reads 12.59225 mA, equal to the KLU figure without the split to all printed digits, and the four groups
add up to it (hand runs of the generated deck, 51 s CPU against 39 s on KLU).

On KLU the deck ran through with any one of the ammeters alone (the ring's or the drivers', the other
groups tied to vdd through 1 uohm), and it stopped again at 0.158 ns with all four and a 1 pF capacitor
on vdd. The failure needs several 0 V sources on vdd together, and its cause inside KLU was not found.

The bench now runs its decks on the sparse solver, which costs about a third more CPU a run. A later change
back to KLU should be rerun against the sum of the groups, which the bench checks to 0.1%.
