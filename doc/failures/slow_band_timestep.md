# Timestep too small in the dco bench

The first dco bench started each transient with uic from an alternating pattern and allowed a time step of a fiftieth of the period. Many cap words stopped with "Timestep too small" (ngspice names node cap0, which is not the culprit). A dump of the last accepted points showed the out_buffer dummies inside dco_ring swinging by 0.4 V in one step: a 2-fin inverter into 0.15 fF switches in well under a picosecond. The uic start also charged the bank capacitors from 0 V through their switches in the first 20 ps.

Three changes fixed it:
- Each out_buffer dummy output now carries an 8-fin gate, like the buffer's second inverter.
- Each transient starts from its operating point with ring_en low (the held state) and releases ring_en with a 10 ps edge at 20 ps. A 10 GOhm shunt on every node gives the nodes behind off switches a DC path for that operating point.
- The longest time step is 8 ps. At 25 ps some words still stop, and the frequency at 8 ps and 25 ps differs by 0.25% where both run.
