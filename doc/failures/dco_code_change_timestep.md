# Codes changed inside one ring transient

To save operating points, the dco bench first stepped the cap word (and the weight codes) inside one transient, a window for each band. At tt with a 6.4 ps step limit the run stopped with "Timestep too small" at a window boundary, first when the word changed under the running ring, then when ring_en held the running ring before the change. A 3 ps limit passed, but made the bench several times longer.

Every window is now a transient of its own that starts from the held operating point and releases ring_en, as before, with the cap word and weight codes changed between transients by alter.
