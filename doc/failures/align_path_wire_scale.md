# Alignment path off the lock point with the wire loads doubled

In the wire-load study (`make wire-study`, wire_scale 2), the model bench read relock_phase 38.6 ps at ss
against 30, and the loop bench lost lock at ss (model and loop benches at 8a5d922 and 6cde7b5, schematic).
Both followed the alignment path, whose decision sets the lock point:

| Corner | Alignment path at wire_scale 1 (ps) | At wire_scale 2 (ps) | Bare flop at 2 (ps) |
|---|---|---|---|
| tt | -2.1 | 16.1 | 23.7 |
| ss | 0.2 | 33.5 | 27.4 |
| ff | -1.2 | 7.7 | 18.0 |

The model's cold start then locked clk_out 34 ps after fref_s at ss, where the static phase error and the
relock phase are read.

## Cause

The path's matched delay sits on clk_out ahead of a sample_flop clocked by fref_s, beside the samplers.
fref_s and the samplers' nets carried wire_cap times wire_scale, but the matched delay's own nets kept
wire_cap, so the study doubled the flop's side of the path and not the delay's. Why the path moved about
three times as far as the bare flop at ss was not traced.

## Fix

The matched delay's three nets (late_b, starve, late) now carry wire_cap times wire_scale, like every other
net beside the samplers. This changes nothing at wire_scale 1. At wire_scale 2 and ss the path decides
7.3 ps after fref_s and the model's cold start locks 7.5 ps after it (loop bench at b58deee, schematic).
