# Weight DAC levels by operating point

The first level bench ran one operating point per code (alter of the code sources, then `op`). Every point needed about 480 Newton iterations with dynamic gmin stepping, about 4 s for the bias and two DACs, so 128 codes took over 8 minutes a corner. A `.dc` sweep with the code bits as functions of one swept source fell back to gmin stepping at every code change and was slower still.

The cause is the switch tree. Every node of an unselected branch is held only by the leakage of off switches, and Newton converges slowly on such nodes whatever the tolerances or shunt conductance.

We now read the levels from one transient that steps through the 128 codes, where the wire and diffusion capacitance define those nodes. The run costs about 2 minutes of CPU a corner.
