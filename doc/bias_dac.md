# Bias and weight DACs

The two interpolation weights come from identical resistor-string DACs that share one bias block. Each DAC divides the span from vfloor to vtop into 128 equal steps with a coarse string of 8 segments and a fine string of 16 taps that is switched across the selected segment. The bias block also sets vbp, the gate voltage of the ring's PMOS loads.

## Bias

The ring's loads take their gate voltage vbp from a replica of the main pull-down. A copy of the stage's main branch at a fifteenth of its size (8-fin input at vdd over a 32-fin weight at vtop) draws its current through a diode-connected 16-fin pmos_lvt at l=40n, the master of the 144-fin stage loads. Each load therefore carries nine times the replica current, and the load current follows the pull-down over process, supply and temperature. The interpolating branch then stays at about half the load current at every corner, so no band leaves its interpolating mode (doc/failures/bias_not_tracking.md). The replica needs no start-up device because it has a single operating point.

vbp reaches the loads through an RC filter, 333 kohm into 50 pF (times res_scale and cap_scale), with its pole near 10 kHz. The capacitor goes to vdd, so vbp moves with a fast supply step and the loads' source-gate voltage holds across it. The filter resistor's own noise dominates vbp above the pole, and the gate leakage of the 1800 load fins flows through it. An 8-fin NMOS switch across the resistor (bypass high closes it) shorts it while the ring is held, which gives a time constant of about 0.1 us. Once the switch opens, vbp moves by the leakage drop with the filter's time constant (24.0 us at ss). The resistor was 1 Mohm for the first ring, whose 600 load fins leaked a third of the current. With the ring scaled by three it dropped 3.4 mV at ss, and the model's cold start failed (doc/failures/bias_leakage_drop_scaled_ring.md).

vtop and vfloor come from a divider from vdd to vss. The two weight strings in parallel (2 kohm each, 1 kohm together) form its middle leg between Rtop (533 ohm) and Rfloor (3.13 kohm), so the string current and both ends are set by resistor ratios and res_scale drops out. vtop and vfloor carry 500 fF of decoupling each.

| Port | Role |
|---|---|
| vbp | gate of the ring's PMOS loads, filtered |
| vtop | top of both strings, and the gate of the replica's weight |
| vfloor | bottom of both strings |
| bypass | high closes the switch across the filter resistor |
| vdd, vss | supply |

The operating point of the bias with the first ring's 600 load fins on vbp (drains at vdd/2), 1 Mohm of filter and the strings as 1 kohm, from a hand run at each corner (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| vbp (V) | 0.209 | 0.203 | 0.229 |
| vtop, vfloor (V) | 0.620, 0.470 | 0.589, 0.446 | 0.651, 0.493 |
| load current (uA a fin) | 9.3 | 5.9 | 14.5 |
| interpolating branch at vtop, against the load | 0.519 | 0.512 | 0.515 |
| leakage drop across the filter resistor (mV) | 0.52 | 1.13 | 0.24 |
| bias current, replica and divider (uA) | about 300 | | |

The leakage drop moves vbp up and the ring down once the bypass opens, with the filter's time constant. The model bench measures both at every corner from the bias block itself (doc/model.md): bias_mirror and both weight_dac at the FCW 12 level code, with the ring's 600 load fins on vbp and their drains at mid-supply, give vbp with the bypass closed and open, an AC run of the filter's impedance with the bypass open gives the time constant, and two ring runs of the FCW 12 band on the real blocks with vbp moved by ±2 mV give K = df/dvbp.

| Figure | tt | ss | ff |
|---|---|---|---|
| vbp, bypass closed (mV) | 208.705 | 201.742 | 228.434 |
| vbp, bypass open (mV) | 209.228 | 202.874 | 228.677 |
| leakage drop (mV) | 0.523 | 1.132 | 0.243 |
| time constant (us) | 50.0 | 71.9 | 32.1 |
| K in the FCW 12 band (GHz/V) | -18.14 at 2.993 GHz | -22.56 at 3.015 GHz | -18.37 at 3.013 GHz |
| ring change after the opening (%) | -0.317 | -0.847 | -0.148 |

These are from the model bench at commit 11a15ac (`signoff sim model` at each corner, schematic), on the first ring with 1 Mohm of filter. The hand figures above (0.52, 1.13 and 0.24 mV, 50 us at tt) agree, and K at ss is 16% above the tt figure that the model took for every corner before.

On the scaled ring with 333 kohm, the model bench at ss (0cc8abf, schematic) gives vbp 201.747 mV with the bypass closed and 202.876 mV open, a drop of 1.129 mV, a time constant of 24.0 us, K = -24.19 GHz/V at 3.023 GHz in band 29, and a ring change of -0.904% after the opening. With 1 Mohm the same ring dropped 3.388 mV with 71.8 us, a change of -2.71% (a846a3b).

The sequencer waits 65,536 reference cycles (262 us, BIAS_WAIT_CYCLES) after the bypass opens before band search, which is about 11 time constants at ss with the 333 kohm resistor (3.6 with the first filter). On the ss parameter file of the model bench a cold start at FCW 12 after that wait sees the ring move by 0.004% from band search to lock, and the integral word moves by 0.11 LSB afterwards, where a wait of 256 cycles gives 0.16% and 5.4 LSB (caiven_model bias-wait, signoff sim model at 11a15ac, model at ca25922).

### Noise

benches/bias_noise.sp runs .noise of the first ring's bias (1 Mohm, 600 load fins) at tt with the bypass open, on ngspice's default solver because KLU breaks .noise (schematic, commit 9ece71f, under a second of CPU). Above the pole the filter resistor's own noise dominates and falls as 1/f:

| Frequency | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|
| vbp noise (nV/sqrt(Hz)) | 4.12 | 0.410 | 0.041 | 0.0041 |

That matches the hand figure for 1 Mohm and 50 pF, sqrt(4kTR) times f_p/f = 128 nV/sqrt(Hz) times 3.2 kHz/100 kHz = 4.1 nV/sqrt(Hz). The ring's sensitivity, taken from three runs of the dco bench's deck at tt in band 23 at I = 69 (3.05 GHz) with a series source of -2, 0 and +2 mV between the bias and the ring's vbp, is K = df/dvbp = -19.4 GHz/V (schematic, CPU 143 s).

The jitter share follows by hand. The loop passes the DCO's phase noise above its bandwidth, which we take as a first-order high-pass at f_c = 4 MHz, so the phase variance is the integral of K^2 S_v(f) / (f^2 + f_c^2) from 100 kHz to 100 MHz. With S_v(f) = (4.12 nV)^2 (100 kHz/f)^2 the integral is K^2 (4.12 nV)^2 (100 kHz)^2 / f_c^2 times (1/100 kHz - 1/100 MHz - (atan 25 - atan 0.025)/f_c), which gives 0.0062 rad, or 0.33 ps rms at 3.0 GHz. A numerical integral over the .noise table gives the same to 1%. This is an estimate from the simulated sensitivity and the device noise, and it leaves out the supply and the replica's flicker below 100 kHz, which the loop removes.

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

### With the scaled ring

The scaled ring puts three times the weight gates on both outputs (378 fins on vw_int, 4320 on vw_main), and the DACs were not resized. The dac bench at 1b5a41d (`signoff sim dac`, schematic) gives:

| Figure | tt | ss |
|---|---|---|
| DNL, both DACs (LSB) | -0.23 to +0.20 | -0.23 to +0.37 |
| largest INL, both DACs (LSB) | 0.50 | 0.60 |
| monotonic | yes | yes |
| settling of vw_int, carries and LSB step (ns) | 1.63 | 1.84 |
| settling of vw_main, carries and LSB step (ns) | 2.43 | 2.85 |
| settling of vw_int, 8 LSB step (ns) | 2.08 | 2.71 |
| settling of vw_main, 8 LSB step (ns) | 4.88 | 4.95 |
| ripple of vw_int at the ring rate (LSB peak to peak) | 2.66 | 1.90 |
| ripple of vw_main (LSB peak to peak) | 0.74 | 0.64 |
| largest bias kick in the step run (mV) | 19.4 | 16.2 |
| CPU of the bench (s) | 530.5 | 551.7 |

A carry or an LSB step still settles within 2.9 ns, under one reference cycle, and both DACs stay monotonic. The ripple of vw_int grew 2.6 times at tt, because the drains of three times the interpolating weight fins kick a node whose 150 fF of decoupling was kept. The model bench's vw_int share at ss stayed at 1.08 ps (doc/jitter.md), and the ring runs on the real DACs carry the ripple. The settling at the end of each reference cycle leaks into the DNL and INL, which grew by up to 0.12 LSB.

The power bench at tt runs with these DACs in caiven_analog: 3.225 mW at 2.996 GHz (power bench, tt, standalone with the weight_dac of 594465a, schematic, 221 s CPU).


## Open problems

- A deck that starts with uic from zero leaves the 50 pF filter capacitor with vbp at vdd, so the loads are off. The power bench at tt (standalone at 2acf678, 191 s CPU) then saw no ring (clk_out at 0.25 GHz, 0.29 mW). Such decks must set vbp's initial condition (0.209 V at tt) or start from an operating point, because even with the bypass closed vbp settles with about 0.1 us.

- vtop and vfloor follow vdd (0.589 and 0.446 V at ss, 0.651 and 0.493 V at ff), about 10 mV outside the ring's tolerance of 20 mV on each end. The span stays within 6% of typical. Holding the ends fixed would need a regulated reference.
- A DC operating point of the switch trees converges only through gmin stepping, so the levels come from a transient of 128 code steps with the ring held, about 2 minutes of CPU a corner.
- S is centred for the bias ends of today's bias_mirror (0.45 to 0.65 V). Ends 50 mV lower would raise the switch paths at the bottom of the string by about a quarter, and the boundary DNL there from about 0.1 to about 0.25 LSB at tt (estimate from the one-fin on-resistance). Moved further, switch_path must be set again.
- The power-up settling of the bias has not been simulated from a supply ramp. A start with `uic` and a ramped supply failed on the first time point.
