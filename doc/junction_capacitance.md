# Junction capacitance of the ASAP7 devices

The specification asks for schematics simulated with junction areas. We checked what the kit's device models do with them before adding any to the netlists.

## What the cards give

The BSIM-CMG cards that every bench includes (models/ngspice/7nm_TT.pm, 7nm_SS.pm and 7nm_FF.pm under the kit) have an empty junction section. They set no junction coefficient (CJS, CJD, CJSWS, CJSWD, CJSWGS, CJSWGD, MJ, PB) and no geometry. BSIM-CMG takes the drain and source junctions from four instance parameters, the areas ASEJ and ADEJ and the perimeters PSEJ and PDEJ, which default to zero. A device given only l and nfin, as every device of the netlists is, therefore has no junction capacitance at all, and nfin does not enter it.

Once the geometry is set, the model's built-in defaults give a capacitance. These are CJD = 5e-4 F/m² and CJSWD = 5e-10 F/m at zero bias, the values of the BSIM-CMG code and not figures of the kit.

## Run

benches/junction.sp places five nmos_lvt devices (l = 20 nm) on one drain at 0.35 V, each with its own bulk source, and reads each bulk current in an AC run at 1 GHz (tt card, 25 °C, run by hand with ngspice at commit fe78750, schematic, under 0.1 s CPU).

| Device | Instance geometry | Drain junction (fF) |
|---|---|---|
| 4 fins | none | 0.000 |
| 4 fins | adej = 0.01 µm² | 0.0043 |
| 4 fins | pdej = 1 µm | 0.453 |
| 4 fins | asej, adej = 0.01 µm², psej, pdej = 1 µm | 0.457 |
| 8 fins | the same | 0.457 |
| 4 fins, drain at 0 V | the same | 0.505 |

At zero bias the figure is exactly 5e-4 F/m² × 0.01 µm² + 5e-10 F/m × 1 µm. The gate-to-drain capacitance of the five devices together is 0.271 fF in the same run, for scale.

## What the netlists would need

Every device would need asej, adej, psej and pdej from one layout rule in terms of nfin (a fin pitch of 27 nm times a diffusion length for the area, and the exposed diffusion edge for the perimeter), best written once as parameters that every subcircuit takes. The perimeter term dominates. With one fin pitch of perimeter a fin, a ring node's 252 drain fins (48 load, 40 main, 14 interpolating, 130 bank switch, 4 proportional switch and 16 hold) would add about 3.4 fF at zero bias. This is a hand estimate, about 8% of the 40.4 fF node of benches/nor3.sp at ss, so the ring would slow by several percent. It would move every band and every stored code.

For that reason we have not added junction geometry to the ring and sampler devices. The change needs the layout rule settled, then the band table, the benches' starting codes and every bench rerun, and its figures would rest on the model's default coefficients and must say so.
