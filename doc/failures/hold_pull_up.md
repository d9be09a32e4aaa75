# Hold device could not overpower the stage pull-down

The first hold was a PMOS that pulled one main node to vdd while ring_en was low. Once the stages were scaled to 48-fin pull-downs for the power target, a 24-fin PMOS lost the fight and the ring kept oscillating with ring_en low at every code.

We now hold n8 low with a 16-fin NMOS, driven through a small inverter of ring_en inside dco_ring. It fights only the 48-fin current-source load, so a modest device wins. The interpolating branch alone can not switch a stage, so the ring is logically a single nine-stage loop and one held node stops it. The held state is static at I = 0, 64 and 127 at tt, ss and ff (all nodes within 1.2 mV peak to peak over the last nanosecond of a 4 ns run). Every other node carries an off dummy of the same size.
