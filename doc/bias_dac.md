# Bias and weight DACs

The two interpolation weights come from identical resistor-string DACs that share one bias block. Each DAC divides the span from vfloor to vtop into 128 equal steps with a coarse string of 8 segments and a fine string of 16 taps that is switched across the selected segment. The bias block also sets vbp, the gate voltage of the ring's PMOS loads.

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

The coarse string has 8 segments of 250 ohm from vfloor to vtop. The three upper code bits (code4 to code6) select segment k through two PMOS trees, one joining node k to the bottom of the fine string and one joining node k+1 to its top. The fine string has 15 segments, so its 16 taps run from one end to the other, and the four lower bits pick a tap through a third tree that drives vout. Code 16k + j gives vfloor + (16k + j) LSB, with LSB = (vtop - vfloor)/128, as the old 128-segment string did.

The fine string loads the selected segment, and the coarse trees put their on-resistance in series with it. Both effects cancel when each fine segment equals the coarse segment plus the two switch paths (r_fine = R + S). Then the loaded segment carries exactly 15/16 of a coarse step across the 15 fine segments, and the last fine step falls on the next coarse node. S is set to 164 ohm, its value at tt in mid range (from the on-resistance of a one-fin pmos_lvt at 0.5 to 0.55 V), and a short resistor (Rtop, 9 ohm) between the top node and vtop brings the string back to 2 kohm times res_scale. A deviation dS of the switch paths moves a coarse boundary by about dS/(414 ohm) LSB, while the total resistance moves by under 0.1 ohm.

- The coarse switches carry the fine string current (about a sixteenth of the string current), so they are wide: 256, 384 and 512 fins from the nodes to the root. Their on-resistance spreads from about 0.55 to 1.8 times S over the corners and the taps, which the resistors' own spread (res_scale) partly follows.
- The fine tree carries no DC. It is tapered from 48 fins at the taps to 192 at vout, which holds the ring's gates.
- Both polarities of each coarse bit come from matched 24-fin inverters, so that the gate charge of the switches turning on and off cancels (doc/failures/dac_carry_kick.md). The fine bits take their complement from one 8-fin inverter.
- vout carries 150 fF of decoupling. Without it the ring's kicks put 5.3 LSB of ripple on vw_int, which holds only the 144 fins of the interpolating weight devices (doc/failures/dac_ring_ripple.md).

Each DAC holds 78 transistors: 28 coarse switches, 30 fine switches and 20 inverter devices. The old DAC held 268, so both DACs of the loop deck fall from 536 to 156 devices and the deck from 1,149 to 769.

| Port | Role |
|---|---|
| code0 ... code6 | code, bit 0 first, full swing from a logic_driver |
| vtop, vfloor | string ends from bias_mirror |
| vout | weight voltage (vw_int or vw_main) |
| vdd, vss | supply |

## Logic driver

Each logic output reaches an analog input through one inverter of 32 fins on each side. Into 20 fF it gives 20-80% edges of 8 to 10 ps at tt and 11 to 15 ps at ss, with 10 to 13 ps of delay at ss (hand run). A larger load can take a second driver in parallel.

## Results

All figures are from the schematic, from the dac bench (`python3 benches/run.py dac`) at commit 594465a, the tt run under `signoff sim` and the others standalone. Both DACs are driven through logic_drivers from the one bias_mirror, and the real ring (dco_ring with band word 63 and 7 proportional units) loads both outputs.

- The level run holds the ring and steps wint through 0 to 127 with wmain = 127 - wint, one code every 4 ns, and reads each level at the end of its reference cycle. DNL and INL are taken against vfloor + code LSB, for both DACs, so they include what is left of the settling after a carry. The dco bench takes its 128 weight pairs from this run (`bench_dac.dac_voltages`).
- The step run releases the ring and moves wint 63, 64, 63, 71, 72, one code every 6 ns, with wmain the other way. The first two steps are carries through every tree level, and the last is one LSB at the middle of the fine string, where the output resistance is highest. Settling is the time until the mean over one ring period stays within a quarter LSB of the mean over the last period of the hold.

| Figure | tt | ss | ff |
|---|---|---|---|
| vbp (V) | 0.208 | 0.188 | 0.235 |
| vtop (V) | 0.620 | 0.589 | 0.651 |
| vfloor (V) | 0.470 | 0.447 | 0.493 |
| LSB (mV) | 1.173 | 1.112 | 1.231 |
| DNL, both DACs (LSB) | -0.15 to +0.16 | -0.18 to +0.36 | -0.15 to +0.10 |
| largest INL, both DACs (LSB) | 0.38 | 0.57 | 0.34 |
| monotonic | yes | yes | yes |
| settling of vw_int, carries and LSB step (ns) | 1.34 | 1.72 | 1.11 |
| settling of vw_main, carries and LSB step (ns) | 1.59 | 2.21 | 1.67 |
| settling of vw_int, 8 LSB step (ns) | 1.89 | 2.46 | 1.51 |
| settling of vw_main, 8 LSB step (ns) | 3.85 | 4.29 | 3.48 |
| ripple of vw_int at the ring rate (LSB peak to peak) | 1.01 | 0.68 | 1.52 |
| ripple of vw_main (LSB peak to peak) | 0.34 | 0.31 | 0.35 |
| largest bias kick in the step run (mV) | 19.4 | 16.2 | 31.4 |
| ring frequency in the step run (GHz) | 3.048 | 2.279 | 4.355 |
| bias and string current (uA) | 414 | 310 | 579 |
| CPU, level run and step run (s) | 125 + 135 | 121 + 131 | 111 + 262 |

About 0.23 LSB of the INL is an offset common to every code, the drop across the bottom switch path. The largest DNL sits at the coarse boundaries and comes from the spread of S and from settling after a carry. At ss the bottom of the string is where the PMOS switches are weakest. With ss transistors and res_scale = 0.8, a crossing of the passive spread against the transistors (standalone, `--at res_scale=0.8`), the DNL reaches +0.46 LSB and the DACs stay monotonic. The ring left its mode in the step run of that crossing (n0 at 9.2 GHz), so no settling figure is taken from it.

Settling of a carry or an LSB step takes at most 2.2 ns (vw_main at ss), about half of a reference cycle. A jump of 8 LSB at the middle of the fine string takes up to 4.3 ns (ss), a little over one cycle, because the tap impedance (up to about 1.6 kohm) and the tree drive 330 fF on vw_main. The loop moves the integral word by one LSB a cycle in tracking, and the codes that jump further (calibration steps, level loads) are followed by the latency plus one ignored cycle. The kick on vtop and vfloor at a carry is a spike of under 0.2 ns, and the ends are back within 0.5 mV 0.5 ns after the carry at every corner (dac bench step run, means over 0.2 ns).

The power bench at tt runs with these DACs in caiven_analog: 3.225 mW at 2.996 GHz (power bench, tt, standalone with the weight_dac of 594465a, schematic, 221 s CPU).

A ring load (pmos_lvt, l=40n) with its drain at vdd/2 carries 9.4 uA a fin at tt, 6.4 at ss and 13.8 at ff (hand run of the bias with a 1 kohm string load).

## Open problems

- The load current follows the resistor and vdd, so it moves from 0.69 to 1.47 times its typical value over the corners, where the ring asks for a constant 9.9 uA a fin. That is still narrower than a fixed vbp. A reference with a temperature-rising current would track better, because the hot corner is also the one with high resistors.
- vtop and vfloor follow vdd (0.589 and 0.446 V at ss, 0.651 and 0.493 V at ff), about 10 mV outside the ring's tolerance of 20 mV on each end. The span stays within 6% of typical. Holding the ends fixed would need a regulated reference.
- A DC operating point of the switch trees converges only through gmin stepping, so the levels come from a transient of 128 code steps with the ring held, about 2 minutes of CPU a corner.
- S is centred for the bias ends of today's bias_mirror (0.45 to 0.65 V). Ends 50 mV lower would raise the switch paths at the bottom of the string by about a quarter, and the boundary DNL there from about 0.1 to about 0.25 LSB at tt (estimate from the one-fin on-resistance). Moved further, switch_path must be set again.
- The power-up settling of the bias has not been simulated from a supply ramp. A start with `uic` and a ramped supply failed on the first time point.
