# Level change across the retime decision

The logic bench's level changes from stored codes read a whole DCO cycle on the first compared cycle: P was 17.9 steps from FCW 6 to 12 and 20.1 steps from 12 to 6, while the n0 phase at fref_s moved by 0.25 step across the change (logic bench, model with the nominal figures, commit c2d8e12). The loop then pulled the DCO by a cycle and locked again 150 to 220 cycles later. At ss the model bench's relock from 12 to 6 was still 179 ps off at 0.5 us, after P read -21.5 steps while the n0 phase moved by 0.13 cycle (model bench, ss, signoff sim at commit c2d8e12).

Phase alignment puts clk_out on fref_s, which is also where the retime flop decides. There the count steps at an n0 phase that moves with the frequency, f (t_buf - d_ckr) before the clk_out rise: about 0.05 cycle at FCW 6 and 0.11 at FCW 12 at tt. A lock point between the two reads one count more or less after the change, on the edge where the count-slip correction is skipped for the new FCW. The RTL sequencer test runs a behavioural ring whose count and TDC step together, so it can not show this.

The fix is the one listed as retime_both_edges: fref_s retimed on both clk_out edges, with the TDC state choosing the count taken half a period from its decision, so that the lock point is never at a count step. The cases stay in the logic bench as listed misses until then.
