# Loop bench model on another EDGE_ROTATE than the deck

The loop bench places its transistor run with the phase offset that the model's cold start finds. The
model's core was built once, with EDGE_ROTATE 12 (mk/model.mk), while the deck's logic runs the rotation
that the bench takes from the buffer delay (3, 3 and 2 at tt, ss and ff). The bench moved the model's
offset by the difference of the two rotations. At tt that gave P = +7.62 steps at the seed, the loop
slewed and the lock flag fell at 41.3 ns. At ss P was -2 steps at the seed and clk_out moved by 19.1 ps
over the eight samples in lock (loop bench, signoff sim at ae3d93e, schematic).

## Cause

The offset that the model finds hardly moves with its rotation. On the parameter file of that tt run
it is -7.64 steps with EDGE_ROTATE 12 and -8.02 steps with EDGE_ROTATE 3, where the shift had moved it
by 9 steps (`caiven_model FILE aligned`, cores built by hand). A shift by the difference of the
rotations therefore does not carry the model's offset over to the deck, and only the deck's own
rotation in the model does.

## Fix

The bench builds the model's core and caiven_model with the deck's own EDGE_ROTATE in its run folder
(mk/model.mk with MODEL_BUILD and MODEL_EDGE_ROTATE, about 39 CPU seconds), emptied first, and takes
the offset straight from that model. The ss file of the same run then ended the model's cold start in
cal_fail with EDGE_ROTATE 3, which came from the model's retime instant
(doc/failures/loop_model_retime_search.md).

With both fixes the tt run holds lock: P read -1.00 at the seed, and the run gave a phase error of
8.0 ps and a model agreement of 12.9% (loop bench, signoff sim at 775da50, schematic).
