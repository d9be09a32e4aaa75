# Level-change test blind to the count-slip window

The first FCW-change cases of the sequencer test passed with the count-slip correction left as it was before the fix (no skip, no priming at the FCW switch). None of their changes fell within three steps of the e wrap, where the correction acts, so the test could not see the fault.

The cases now run at six skews of the sampler against clk_out, 0 to 15 steps, and at least one change of each kind falls inside the window. The copy without the fix now fails every change, with a first compared P of 18 to 131 steps.
