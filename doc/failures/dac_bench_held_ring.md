# Operating point of the dac bench with the ring as its load

When the dac bench took the real ring as the load of both DAC outputs, the operating point of the level run failed ("Transient op failed, timestep too small") after gmin and source stepping. The nodes behind the ring's off bank switches and the unselected branches of the DAC trees had no DC path.

We set `.option rshunt=1e10` in the bench decks that hold the ring, as the dco bench does. The level run then starts from its operating point with the ring held.
