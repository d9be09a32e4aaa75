# Ring devices at 40 nm that the kit can not draw

Every device of the ring stages and interpolating gates is l = 40n, for lower flicker noise and a better
matched edge. The kit's own cells are drawn at 20 nm only, so a 40 nm gate is a figure of the model
cards, not a device that the kit can draw. The nearest drawable device is two 20 nm gates in series.

We compared the two in benches/stack_noise.sp (tt, 25 °C, 0.7 V, drain held at mid-supply, default
sparse solver, deck of 867c4fe run standalone, schematic):

| Device | l = 40n | two stacked 20 nm gates | Change |
|---|---|---|---|
| Stage load, PMOS 48 fins at vbp = 0.209 V, current | 447 µA | 336 µA | -25% |
| Main input, NMOS 40 fins at vdd, current | 1.22 mA | 0.896 mA | -27% |
| Main input, gate capacitance at 1 GHz | 3.75 fF | 4.42 fF | +18% |
| Load, noise current at 100 MHz | 6.21 pA/√Hz | 5.17 pA/√Hz | +11% against its current |
| Main input, noise current at 100 MHz | 9.95 pA/√Hz | 7.72 pA/√Hz | +6% against its current |
| Load, flicker part at 100 kHz | 24.1 pA/√Hz | 17.8 pA/√Hz | -2% against its current |
| Main input, flicker part at 100 kHz | 78.0 pA/√Hz | 56.8 pA/√Hz | -1% against its current |

So the stack does not give the speed of l = 40n. With about a quarter less current and a fifth more
gate capacitance, a drawn ring of the same fins would run roughly a third slower, which the band plan
at ss can not absorb. Its noise against its own current is the same for flicker and up to 11% higher
in the white part, so once the fins are raised to restore the current, the jitter estimate would move
by about that much. The stack's middle node carries no junction area in this run, so its speed is, if
anything, optimistic.

Not fixed yet. The ring stays at l = 40n, and doc/jitter.md states that its noise is a model figure.
A drawn ring needs the stages resized as stacks (or at 20 nm) and the dco, tdc and model benches run
again.
