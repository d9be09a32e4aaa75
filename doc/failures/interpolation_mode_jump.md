# Interpolating branch strong enough to switch a stage alone

With the interpolating branch sized like the main branch (12 fins each, weights from 0.25 to 0.65 V), the ring ran at 2.4 GHz at I = 0 and 7.6 GHz at I = 96, then fell to 7.4 GHz at I = 127. The node phases showed a different mode above I = 64: the interpolating input, which leads the main input by about two stage delays, pulled the output through the switching threshold on its own, so the stage no longer interpolated.

We cut the interpolating branch to a third of the main branch (16 fins against 48), so its current at vtop stays below the load current and the main input always completes the transition. The main weight device was made four times the input width, so the main branch is input-limited above 0.45 V and hardly follows vw_main. With vfloor at 0.47 V and vtop at 0.62 V the fine range is about 10% and f rises with I at every code (dco bench, schematic).
