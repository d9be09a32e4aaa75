# Caiven

Caiven is an open clock generator IP for the compute tiles of a many-tile accelerator on ASAP7. It is an
all-digital PLL that multiplies a shared 250 MHz reference by an integer FCW from 6 to 12, so each tile
gets its own 1.5 to 3.0 GHz clock. The oscillator is an interpolative ring of nine main NOR stages and seven
interpolating NOR gates, after Portable design of ADPLL for TV applications (W. Altabban, 2009). Its
sampled state is the TDC, with a step of 1/18 of the period (18.5 ps at 3.0 GHz).

```
 ref_in ──► ref_retime ──fref_s──► tdc_sampler ──state[8:0]──┐
 250 MHz        │  └──ckr──► phase_counter ──count[4:0]──────┤
                │                 ▲ ckv                      ▼
                └──clk_ref──────────────────────────► caiven_core (SystemVerilog, clk_ref)
                                  │                          │ cap[7:0] wint/wmain[6:0] prop ring_en
   bias_mirror ──vbp, vtop, vfloor──► weight_dac ×2 ──vw_int, vw_main─┤
                                  │                          ▼
                                  └────────────── dco_ring (9 main + 7 interpolating NOR) ──► out_buffer ──► clk_out
```

Every analog block is a hand-written SPICE subcircuit on the kit's low-threshold FinFETs (`spice/`), the
loop logic is synthesisable SystemVerilog (`rtl/`), and the benches are plain ngspice decks driven by
`benches/run.py`. The logic runs inside the transistor benches through ngspice's d_cosim with Icarus.

## Results

Figures of the transistor benches are from the schematic (no block is drawn), and the model's rows are
from the C++ model fed by block runs of the schematic at that corner. Each names its bench, corner and
commit. A row marked open stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_low | at most 1.5 GHz | 0.785 | 0.456 | 1.378 | dco bench, the CI run of 591c485 |
| band_high | at least 3.0 GHz | 4.996 | 3.620 | 6.851 | as above |
| band_overlap | at least 20% | 48.9 | 47.1 | 44.7 | as above |
| tdc_dnl | at most 0.3 LSB | 0.916 (seed 2), open | 0.918 (seed 5), open | 0.849 (seed 2), open | tdc bench, worst of seeds 1 to 8, as above (doc/tdc_counter.md) |
| duty | at most 3% | 1.76 | 2.06 | 2.05 | duty bench, worst of seeds 1 to 8, lvt buffer, as above (doc/duty.md) |
| duty_stretch | at most 1.5% | 1.76, missed | 2.06, missed | 2.05, missed | as above |
| power | at most 30 mW at tt | 8.77 at 3.0 GHz | | | power bench, tt, as above (ring, bias and DACs 8.69 mW) |
| lock_typical | locked | 1 | | | loop bench, tt, two-run scheme, as above |
| lock | locked | 1 | 1 | 1 | loop bench, two-run scheme, as above |
| static_phase_error | at most 20 ps | 2.6 | open | 0.8 | as above, mean over the last eight of fifteen samples in lock (drift 0.6, 7.6 and 0.9 ps against a 3 ps bound) |
| model_agreement | at most 20% | 10.9 | 16.8 | 4.7 | as above, model against schematic, share of the model's own correction |
| bandwidth_low, bandwidth_high | 3 to 5 MHz | 4.04 / 4.12 | 4.21 / 3.92 | 3.12 / 4.11 | model bench, FCW 6 / 12, as above |
| peaking | at most 2 dB | 0.25 / 0.61 | 0.15 / 0.54 | 0.50 / 0.51 | as above |
| relock_frequency | at most 0.1% | 0.0157 | 0.0160 | 0.0165 | as above, worst judged switch of eight levels from FCW 6 to 12, drift switches included |
| relock_phase | at most 30 ps | 3.7 | 2.5 | 3.2 | as above |
| cold_start | locked at FCW 6 and 12 | 1 | 1 | 1 | as above |
| jitter | at most 5 ps | 2.97 | 4.69 | 2.45 | model bench, an estimate from ISF and .noise runs of the schematic, TDC steps measured at the lock point (doc/jitter.md), as above |
| jitter_stretch | at most 4 ps | 2.97 | 4.69, missed | 2.45 | as above |
| logic_bench | no failure | 2, open | | | logic bench, as above (level changes 6 to 12 and 12 to 6 read the codes' arrival step) |
| logic_reset | no unknown output | 0 | | | reset bench (Icarus), as above |
| flow_setup_slack | at least 0 ns, slow and fast | -4.261 (fast -1.210), open | | | flow bench, stock ASAP7 flow on lvt cells, signoff sim at e3ebbb6, routed layout (doc/flow.md) |
| flow_hold_slack | at least 0 ns | 0.036 (slow 0.067) | | | as above |
| flow_violations | none | 0 | | | as above |

The loop bench judges the loop by the specification's two-run scheme at every corner (doc/loop.md). It
measures the sampler, retime and alignment-path instants at the corner, runs the ring at the codes around
its preset, runs the model's cold start with phase alignment on an oscillator fitted from those open-loop
runs of the transistor deck, starts the deck of 1,045 kit transistors where the model's override start
holds the lock point, placed by a run of the deck itself up to the seed, holds fifteen samples in lock and
takes a reference phase step. It took 1,512, 1,418 and 1,782 CPU seconds at tt, ss and ff in the CI run
of 591c485. At ss the deck still creeps within a TDC step over the last eight samples, so the bench gives
no static phase error there (signoff/pending static_phase_error). `make loop` runs the whole loop on
transistors at tt for 48 cycles: at 189bcd8, on the first ring, it locked from 9 steps off, with a phase
error of 14.5 ps and a frequency error of 0.020% over its last 16 cycles, in 4,228 CPU seconds
(doc/lock_tt.png, schematic). It has not been run on the scaled ring.

Three of the four faults are built, each a designer's slip planted as a patch in a copy
(tests/faults): the integral path's sign swapped (the RTL suite), the output buffer's first inverter
with its fins swapped (duty bench) and the vbp filter resistor a hundred times too small (the model
bench's jitter row). The layout fault is not built yet.

## Doubled wire loads

Nothing analog is drawn, so `make wire-study` reruns every bench that a row names at tt, ss and ff with
the ring and TDC wire loads doubled (wire_scale 2) and writes `doc/wire_loads.md` against the CI run of
591c485 (schematic, and the model fed by schematic block runs). Every row that is met at wire_scale 1
stays met at 2. The moves that matter are these:

- band_high falls by 0.025 GHz at ss, to 3.594 GHz, and band_overlap rises by about 1%.
- tdc_dnl grows by 0.03 to 0.10 LSB, to 0.95 to 0.98 LSB (still open).
- jitter at ss rises from 4.69 to 4.83 ps, 0.17 ps inside the 5 ps row.
- relock_phase reads 9.2 to 10.4 ps against 2.5 to 3.7 ps at wire_scale 1, and model_agreement stays under 13.1%.
- static_phase_error at ss has no figure at either wire_scale, since the deck still creeps there.

The flow rows have no ring or TDC net and are left out. The wire_scale 2 runs are at 95a5786 (dco, tdc,
duty, power, on the same circuits as 591c485), afd1e22 (loop) and 1f0f15f (model, logic, reset).

Figures not yet met, and every part of the specification not built yet, are listed in `signoff/pending`,
which CI prints.

## Set-up

The project needs the machine's ASAP7 kit under `PDK_ROOT`, ngspice 45 with d_cosim and Icarus support,
Icarus Verilog, Verilator, Yosys, OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, g++, make,
Python 3 with matplotlib, KLayout's Python module in `PYTHON_EXE` (for the layout picture), and `signoff`, the sign-off command of this
machine. signoff judges every row of the specification from the benches' figures. Its last line is the
verdict, and only SIGNOFF PASS is signed off.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | builds the tools, runs the typical transistor loop and writes `doc/lock_tt.png` |
| `make test` | builds everything, runs the unit suites side by side while `signoff run signoff/caiven.toml` runs, prints the CPU time of both and then signoff's report, whose last line is the verdict |

`.ci/run` installs the packages it needs, prints the CPU time of its set-up and build, and runs `make test`.
Longer runs stay outside CI, and their results are recorded with their commit.

| Command | What it does |
|---|---|
| `make wire-study` | every bench that a row names at tt, ss and ff with the ring and TDC wire loads doubled, and `doc/wire_loads.md` against a signoff run's report (`WIRE_BASE`) |
| `make crossings` | the dco, tdc and duty benches at the crossings of the specification's ranges, and `doc/crossings.md` |
| `make flow` | the logic through the stock ASAP7 OpenROAD flow, and `doc/flow_layout.png` |
| `make datasheet REPORT=...` | the generated tables of `doc/datasheet.md` from a signoff run's report |
| `make loop-behavioural` | the loop on a behavioural oscillator, sampler and counter around the real logic, for debugging (no signoff bench) |

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.md` | the IP for an integrator: ports, level registers, sequences, every row with its margin, power by block, supply sensitivity and known limits |
| `doc/ring.md` | the NOR ring, its bands and the dco bench |
| `doc/bias_dac.md` | the bias mirror, the weight DACs and the logic drivers |
| `doc/tdc_counter.md` | the sampler, counter, retiming and output buffer |
| `doc/logic.md` | the loop logic, its formats and the cosim vector |
| `doc/model.md` | the C++ loop model, the model bench and the logic bench |
| `doc/loop.md` | the closed loop on transistors |
| `doc/duty.md` | the duty bench and the output buffer's balance |
| `doc/jitter.md` | the random jitter estimate, its sources and doc/phase_noise_ss.png |
| `doc/wire_loads.md` | every row with the ring and TDC wire loads doubled (generated by `make wire-study`) |
| `doc/crossings.md` | the block benches at the crossings of the specification's ranges (generated by `make crossings`) |
| `doc/flow.md` | the logic through the stock OpenROAD flow, and doc/flow_layout.png |
| `doc/junction_capacitance.md` | what the kit's cards give for junction capacitance |
| `doc/measurement.md` | the waveform measurements |
| `doc/design_review.rst` | the review findings and what covers them |
| `doc/failures/` | one note for each design failure met, with its cause and fix |
