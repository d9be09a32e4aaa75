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
| band_low | at most 1.5 GHz | 0.781 | 0.454 | 1.370 | dco bench, the signoff run of 7e4d01c |
| band_high | at least 3.0 GHz | 4.902 | 3.534 | 6.725 | as above |
| band_overlap | at least 20% | 52.3 | 49.6 | 48.0 | as above |
| tdc_dnl | at most 0.3 LSB | 0.996 (seed 8), open | 0.892 (seed 1), open | 0.963 (seed 8), open | tdc bench, worst of seeds 1 to 8, the signoff run of 7e4d01c; a sampler not in the product gave 0.321, 0.558 and 0.421 (doc/tdc_counter.md) |
| duty | at most 3% | open | open | open | no duty bench yet |
| power | at most 30 mW at tt | 3.13 at 3.001 GHz | | | power bench, tt, the signoff run of 7e4d01c |
| lock_typical | locked | 1 | | | loop bench, tt, two-run scheme, the signoff run of 7e4d01c |
| lock | locked | 1 | 1 | 1 | loop bench, two-run scheme, the signoff run of 7e4d01c |
| static_phase_error | at most 20 ps | 8.0 | 9.0 | 1.0 | as above, mean over eight samples in lock (drift 6.4, 19.1 and 6.3 ps) |
| model_agreement | at most 20% | 12.9 | 37.3, open | 13.1 | as above, model against schematic, share of the model's own correction |
| bandwidth_low, bandwidth_high | 3 to 5 MHz | 3.92 / 4.27 | 3.85 / 3.79 | 4.04 / 4.24 | model bench, FCW 6 / 12, the signoff run of 7e4d01c |
| peaking | at most 2 dB | 0.36 / 0.52 | 0.47 / 0.81 | 0.51 / 0.43 | as above |
| relock_frequency | at most 0.1% | 0.0178 | 0.0175 | 0.0145 | as above, worst of 64 switches in the worse direction |
| relock_phase | at most 30 ps | 5.0 | 18.3 | 2.5 | as above |
| cold_start | locked at FCW 6 and 12 | 1 | 1 | 1 | as above |
| jitter | at most 5 ps | open | open | open | no noise benches yet |
| logic_bench | no failure | 2, open | | | logic bench, the signoff run of 7e4d01c (level changes 6 to 12 and 12 to 6 read the codes' arrival step) |
| logic_reset | no unknown output | 0 | | | reset bench (Icarus), the signoff run of 7e4d01c |
| flow rows | routed, no negative slack | open | | | no flow script yet |

The loop bench judges the loop by the specification's two-run scheme at every corner (doc/loop.md). It
measures the sampler, retime and alignment-path instants at the corner, runs the model's cold start with
phase alignment on an oscillator fitted from open-loop runs of the transistor deck and on a core built
with the deck's own EDGE_ROTATE, and presets the deck of 1,045 kit transistors with that state, which
then holds eight samples in lock and takes a reference phase step. It took 2,065, 1,926 and 2,310 CPU seconds at tt,
ss and ff in the signoff run of 7e4d01c. That run took 51.3 minutes on eight cores and 222 CPU minutes
(signoff/pending ci_time). `make loop` runs the whole loop on transistors at tt for 48 cycles: at
189bcd8 it locked from 9 steps off, with a phase error of 14.5 ps and a frequency error of 0.020% over
its last 16 cycles, in 4,228 CPU seconds (doc/lock_tt.png, schematic, 1,045 devices).

Figures not yet met, and every part of the specification not built yet, are listed in `signoff/pending`,
which CI prints.

## Set-up

The project needs the machine's ASAP7 kit under `PDK_ROOT`, ngspice 45 with d_cosim and Icarus support,
Icarus Verilog, Verilator, Yosys, g++, make, Python 3, and `signoff`, the sign-off command of this
machine. signoff judges every row of the specification from the benches' figures. Its last line is the
verdict, and only SIGNOFF PASS is signed off.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | builds the tools, runs the typical transistor loop and writes `doc/lock_tt.png` |
| `make test` | builds everything, runs the unit suites side by side while `signoff run signoff/caiven.toml` runs, prints the CPU time of both and then signoff's report, whose last line is the verdict |

`.ci/run` installs the packages it needs, prints the CPU time of its set-up and build, and runs `make test`. `make loop-behavioural` closes the loop on a
behavioural oscillator, sampler and counter around the real logic, for debugging; it is no signoff bench.

## Documents

| Document | Contents |
|---|---|
| `doc/ring.md` | the NOR ring, its bands and the dco bench |
| `doc/bias_dac.md` | the bias mirror, the weight DACs and the logic drivers |
| `doc/tdc_counter.md` | the sampler, counter, retiming and output buffer |
| `doc/logic.md` | the loop logic, its formats and the cosim vector |
| `doc/model.md` | the C++ loop model, the model bench and the logic bench |
| `doc/loop.md` | the closed loop on transistors |
| `doc/measurement.md` | the waveform measurements |
| `doc/design_review.rst` | the review findings and what covers them |
| `doc/failures/` | one note for each design failure met, with its cause and fix |
