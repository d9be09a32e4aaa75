# Bias and weight DACs

The two interpolation weights come from identical resistor-string DACs that share one bias block. Each DAC divides the span from vfloor to vtop into 128 equal segments and a binary switch tree picks one tap, so the output is monotonic by construction. The bias block also sets vbp, the gate voltage of the ring's PMOS loads.

## Bias

We take the reference current from a resistor into a diode-connected nmos_lvt (11 kohm, about 23 uA at tt). An NMOS mirror multiplies it by 12 into a diode-connected pmos_lvt of 24 fins at l=40n. That device is the master of the ring's loads (600 fins at the same length), so the loads carry a copy of a resistor-defined current and vbp moves with the PMOS corner. The reference needs no start-up device because it has a single operating point.

vtop and vfloor come from a divider from vdd to vss. The two weight strings in parallel (1 kohm) form its middle leg between Rtop (533 ohm) and Rfloor (3.13 kohm), so the string current and both ends are set by resistor ratios and res_scale drops out. Each of vbp, vtop and vfloor carries 500 fF of decoupling to absorb the switch tree's charge at a code change and the ring's drain kicks on vbp. With node impedances of 0.5 to 1 kohm the bias settles from power-up within a few nanoseconds.

| Port | Role |
|---|---|
| vbp | gate of the ring's PMOS loads |
| vtop | top of both strings |
| vfloor | bottom of both strings |
| vdd, vss | supply |

## Weight DAC

Each string has 128 segments of 15.625 ohm (2 kohm in all), and code k selects tap k, so code 0 gives vfloor and code 127 gives vfloor + 127/128 of the span. Every tap lies between 0.44 and 0.66 V at every corner, where a single pmos_lvt with its gate at vss conducts well (about 17 kohm a fin at ss), so every switch is one PMOS and no transmission gate is needed. A switch on the odd input of a pair takes its gate from the complement of the code bit, which a local inverter (8 fins) makes for each bit.

The ring loads vw_main with 1728 fins of weight gates at l=40n (178 fF at tt) and vw_int with 144 fins. That load is seen through every level of the tree alike, while the tap level holds most of the gate area, so the switches are tapered from 6 fins at the taps to 64 fins at the output (6, 10, 16, 24, 40, 64, 64). The wide levels set the settling, and the narrow tap level keeps the charge kicked into the strings small.

| Port | Role |
|---|---|
| code0 ... code6 | code, bit 0 first, full swing from a logic_driver |
| vtop, vfloor | string ends from bias_mirror |
| vout | weight voltage (vw_int or vw_main) |
| vdd, vss | supply |

Device counts are 268 for one DAC (254 switches and 14 inverter devices), 3 for bias_mirror and 2 for logic_driver. The bias and both DACs of the loop add 539 BSIM-CMG devices.

## Logic driver

Each logic output reaches an analog input through one inverter of 32 fins on each side. Into 20 fF it gives 20-80% edges of 8 to 10 ps at tt and 11 to 15 ps at ss, with 10 to 13 ps of delay at ss (hand run). A larger load can take a second driver in parallel.

## Results

All figures are from the schematic, in the dac bench run standalone at each corner (`python3 benches/run.py dac --corner CORNER`). The level run steps wint through 0 to 127 with wmain = 127 - I, with the ring's gate load on both outputs, and reads each level 2.5 ns after the code changes. The step run moves wint from 63 to 64 and back (wmain the other way), which changes every level of both trees, and takes the settling to half an LSB.

| Figure | tt | ss | ff |
|---|---|---|---|
| vbp (V) | 0.208 | 0.188 | 0.235 |
| vtop (V) | 0.620 | 0.589 | 0.651 |
| vfloor (V) | 0.470 | 0.446 | 0.493 |
| span, code 0 to 127 (mV) | 149.0 | 141.2 | 156.4 |
| smallest step, both DACs (mV) | 1.03 | 0.71 | 1.10 |
| largest step, both DACs (mV) | 1.33 | 1.36 | 1.37 |
| monotonic | yes | yes | yes |
| settling of vw_int (ns) | 0.50 | 0.55 | 0.44 |
| settling of vw_main (ns) | 1.18 | 1.84 | 1.02 |
| largest bias kick at the step (mV) | 4.9 | 3.0 | 8.4 |
| output resistance at code 63 or 64 (kohm) | 5.0 | 7.5 | 3.5 |
| bias and string current (uA) | 413 | 306 | 579 |
| CPU, level run and step run (s) | 121 + 24 | 134 + 30 | 130 + 37 |

The spread of the steps comes from settling that is not complete 2.5 ns after a carry across several bits, where the bias kick decays through the decoupling. The levels that the dco bench takes from `dac_voltages` carry the same error, at most 0.4 mV.

A ring load (pmos_lvt, l=40n) with its drain at vdd/2 carries 9.4 uA a fin at tt, 6.4 at ss and 13.8 at ff (hand run of the bias with a 1 kohm string load).

## Open problems

- The load current follows the resistor and vdd, so it moves from 0.69 to 1.47 times its typical value over the corners, where the ring asks for a constant 9.9 uA a fin. That is still narrower than a fixed vbp. A reference with a temperature-rising current would track better, because the hot corner is also the one with high resistors.
- vtop and vfloor follow vdd (0.589 and 0.446 V at ss, 0.651 and 0.493 V at ff), about 10 mV outside the ring's tolerance of 20 mV on each end. The span stays within 6% of typical. Holding the ends fixed would need a regulated reference.
- A DC operating point of the switch tree converges only through gmin stepping, so the levels come from a transient of 128 code steps, about 2 minutes of CPU a corner.
- The power-up settling of the bias has not been simulated from a supply ramp. A start with `uic` and a ramped supply failed on the first time point.
