# Lock point on the alignment flop's decision delay

Phase alignment settles where the alignment flop reads half ones, and the fine phase term then holds
clk_out on that flop's decision. The flop compares clk_out with vmid at the fref_s rise, but it decides
late: a clk_out rise up to 36.2 ps after the fref_s rise at tt, 63.5 ps at ss and 17.8 ps at ff still
reads high (block runs of the alignment path with the flop fed straight from clk_out, the real
ref_retime, out_buffer and vmid divider, standalone at 1788595, schematic). The product therefore
locked that far after fref_s, against a static phase error of 20 ps, while the loop bench placed
clk_out on fref_s itself and never saw it. Most of the delay is the flop's kickback on vmid, whose
divider is 100 kohm each way: with 10 kohm the same flop decides 20.1 ps after fref_s at ss, close to
the 17.1 ps that the model bench's decision deck reads with its own stiff divider.

An inverter pair in front of the flop cannot follow this delay over the corners. The flop's delay
grows 3.6 times from ff to ss, because its input pair runs at mid-supply with little overdrive, and
four plain or stacked inverters grow only about 1.8 times: the residue was -2.2 ps at tt but +10.3 ps
at ss and -11.4 ps at ff for the closest pair tried.

Fixed by a matched delay in the flop's clk_out path (spice/caiven_analog.sp, align_path). The first
inverter pulls down through a one-fin device whose gate sits at mid-supply, as the flop's input pair
does, so its delay tracks the flop's. A leg of eight one-fin devices in series trims it, and the bias
has its own divider, so the delay's kickback stays off vmid. The decision now falls 2.2 ps before the
fref_s rise at tt, 0.1 ps after it at ss and 1.1 ps before it at ff. Without the trim leg the delay
overshot by 5.7, 6.4 and 3.4 ps, and with the starving device at two fins it fell 11.8, 23.7 and
3.7 ps short.
