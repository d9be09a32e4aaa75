# Output buffer stretched the high phase of clk_out

The first out_buffer was n0 into four inverters in fanout three, starting with a 2:2 pair. A ring node swings from about 0.10 to 0.69 V, so its mid-swing is near 0.40 V at tt, while the 2:2 inverter trips at 0.337 V (0.326 V at ss, 0.350 V at ff). At the node's slope of about 10.5 mV/ps the inverter sees every n0 rise early and every fall late, and clk_out stayed high for 54.0% of a period at tt with n0 itself at 49.9% (duty bench, tt, bdf0ac6, schematic). Mismatch made it worse, because a threshold offset of that inverter moves the two edges in opposite directions. The worst of the eight seeds reached 57.4%.

Centring the threshold would not have been enough, since the mismatch spread alone nearly fills the 3% limit when both edges come from the same node crossing in opposite directions.

We now take both edges of clk_out from rising node edges. A NAND of n0 and n7 sets a latch on the n0 rise, and two inverters on n8 and n1 with a shared output reset it between the n8 and n1 rises, half a period later. The input devices keep 2 fins a side, so n0, n1, n7 and n8 carry the same gate load as the dummies on the other nodes.

The shared node did not cross at the midpoint of the two rises. n1 only falls to about 0.10 V, so its PMOS is weaker than the NMOS of the rising n8, and the node crossed 12.8 ps after n8 rose against 18.4 ps for the half period at 3.0 GHz. The set path through the stacked NAND was also slower than the reset path. We balanced the two with two more inverters in the reset path and a 3-fin set device in the latch pull-down, first by replaying the recorded tt ring nodes into the buffer with each corner's models (49.6% at tt, ss and ff, a scratch deck). The timing therefore rests on matched gate delays as well as on the ring. The duty bench then gave 49.62% without mismatch and 1.27% at worst over the eight seeds (tt, 00e4530, schematic).
