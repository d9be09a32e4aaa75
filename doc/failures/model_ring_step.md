# Band points near 3.0 GHz read low at the benches' time step

The dco and model benches run the ring at 8 ps steps at tt and ss (4 ps at ff), about 41 a cycle near 3.0 GHz, under the 50 a cycle that ngspice needs for frequency on this kit. The model bench's band 30 deck at I = 80 at ss reads 3.0146 GHz at 8 ps, 3.0193 at 6.6 ps, 3.0263 at 4 ps and 3.0295 at 1.7 ps (hand runs of fine30_i80_l7_r0, identical in e8949a4, schematic). That is 0.49% low at the bench's step, while the loop deck's 3 ps reads within 0.1% of the finest.

band_high keeps its margin either way, but the model's figures rest on band points about 0.5% low at ss, to which they are sensitive (doc/failures/model_figure_spread.md).

Fix: none yet. Halving the step doubles the cost of the upper bands' runs, which the dco and model benches' budgets do not hold.
