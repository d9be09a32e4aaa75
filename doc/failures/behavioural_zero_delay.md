# Behavioural oscillator stuck at one time point

The first behavioural oscillator was a Verilog loop that waited for the time to the next half cycle, rounded to the 1 ps resolution. When an edge fell within half a picosecond of the current time the wait rounded to zero, the phase did not move, and the loop repeated at the same time point for ever. ngspice stopped advancing at the ring release (17.5 ns).

The oscillator is now an XSPICE d_osc controlled by a voltage that follows the codes, and the Verilog model only counts its edges and samples its phase at fref. The sampler takes the phase from the time since the last ckv edge and the last period, so no wait inside the model depends on a rounded delay.
