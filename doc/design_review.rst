Design review
=============

The plan was reviewed from the specification and the plan alone, before any circuit existed, and
corrected for every finding below. A second review of the corrected plan added the cases in the second
table. We keep here the failing case, its severity, the fix and the test or run that covers it. A row
whose test is not built yet names the bench that will cover it and stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fastest band misses 3.0 GHz at ss once the real node load (about 1.3 fF) is counted.
     - blocks band_high
     - Stage sized from a loaded three-stage bench at ss before the band plan, fixed node loads kept
       small, the top band taken with the interpolating path near full weight.
     - ``benches/nor3.sp`` (run first), dco bench row band_high at every corner.
   * - 2
     - Complementary weights from a string down to vss turn the two plain stages off at high codes, so
       f(I) turns over and the loop runs to the rail.
     - blocks the loop
     - Strings end at vfloor, well above the weight threshold. The two plain stages take their
       interpolating input from their main input. I is clamped to the monotonic span.
     - dco bench, at every corner: f must rise from I = 0 to 64 to 127 in bands 0, 16 and 31 and from
       I = 0 to 127 in the others. The dac bench (``signoff sim signoff/caiven.toml dac``, which
       ``signoff run`` does not start because no row names it) fails unless both weight DACs are
       monotonic over all 128 codes. f over every code of every band is not checked
       (signoff/pending dco_monotonic_codes).
   * - 3
     - A plain binary bank gives band steps from 19% down to 2.8%, with holes at ss.
     - blocks band_overlap
     - 8-bit bank on every node, decoded from band[4:0] by a 32-entry table of about 6.4% steps,
       generated from the typical dco bench by ``tools/band_table.py``.
     - dco bench row band_overlap over every adjacent pair, at every corner.
   * - 4
     - a = 0.1 with two cycles of latency gives 6.2 MHz.
     - blocks bandwidth_high
     - a = 0.072, r = a²/8.
     - ``tests/model/test_model.cpp``: the z-domain transfer at a = 0.072 (4.01 MHz, 0.79 dB) and
       a = 0.1 (6.24 MHz). ``tests/rtl/loop_test.cpp``: the RTL step response against the z-domain model.
       Model bench rows bandwidth_low, bandwidth_high and peaking, at FCW 6 and 12.
   * - 5
     - With 5 fractional bits the integral path rounds to zero near lock and the proportional path
       holds a standing phase error.
     - blocks static_phase_error
     - 12 fractional bits in the integral word, dithered by a first-order sigma-delta.
     - ``tests/rtl/loop_test.cpp`` frequency-offset cases; static_phase_error from the loop bench.
   * - 6
     - The proportional unit spreads 13:1 over bands and corners.
     - degrades cold start
     - 3 fractional bits with a sigma-delta, and a range code (×1, ×3, ×9) that sets the unit size
       in the ring, chosen at gain normalisation and stored per level.
     - ``tests/rtl/sequencer_test.cpp`` cold starts that choose x1, x3 and x9. The model rows
       (bandwidth, cold_start) are pending.
   * - 7
     - Seeding R_R with the fraction of R_V leaves the output at a random phase.
     - blocks static_phase_error
     - Only whole cycles are seeded, plus the buffer-delay offset.
     - ``rtl/phase_detector.sv`` seed, ``tests/rtl/loop_test.cpp`` seed case; loop bench at tt. Model
       bench row cold_start, and the logic bench's cold starts, which check clk_out within one step of
       fref_s after phase alignment. The model bench takes relock_phase from clk_out to fref_s.
   * - 8
     - Mode changes ignore the two-cycle code latency.
     - blocks relock
     - The loop and the counts ignore latency plus one cycle after a code change, and R_R takes the
       new FCW on the first interval driven by the new codes.
     - ``tests/rtl/sequencer_test.cpp`` FCW changes 11 to 12, 12 to 6, 6 to 12 and 12 to 11: the
       first compared P within one step. Logic bench cases of level changes 6 to 12 and 12 to 6 from
       stored codes with the same check, and the model bench's relock rows (``doc/model.md``). The
       logic bench's two first-cycle checks fail on the ring's own phase step from the codes'
       arrival about 90 ps after fref_s: with the codes on the fref_s edge the same changes read
       0.94 and 0.06 steps (``caiven_model nominal relock-parts``), and the relock rows are met.
   * - 9
     - 40 cycles of the transistor loop can not show 32 cycles of lock, and the run is long.
     - blocks lock_typical
     - 48 cycles, judged over the last 16; run time measured at tt.
     - Loop bench, two-run scheme: the settling run of the model must hold lock over its last 32 of 400
       cycles, and the transistor run starts in the tracking gear with a full lock count.
   * - 10
     - The out_buffer input and the hold device load one node only, and a single-ended sampler has
       too much offset.
     - blocks tdc_dnl
     - Dummies of both on every other node, and samplers that compare adjacent nodes.
     - Built into ``spice/dco_ring.sp`` and ``spice/tdc_sampler.sp``. The tdc bench judges it at every
       corner in signoff; tdc_dnl is not met (``doc/tdc_counter.md``).
   * - 11
     - In open loop one reference edge beside a DCO edge can slip a count.
     - degrades calibration
     - Each per-cycle difference is unwrapped against the one before.
     - ``tests/rtl/frequency_counter_test.sv``: slips of either sign on any sample, over a run and
       alternating, leave the count unchanged. The model gives the retime flop its own decision
       instant, measured by the model bench at each corner, and the logic bench cold-starts with the
       ring half a step either side of an edge. The closed-loop form of the same slip is the second
       review's case 1.

Lesser findings:

- The integral sigma-delta saturates at 127 and never wraps (``tests/rtl/sigma_delta_test.sv``).
- R_V uses -e, since e falls as the DCO phase advances (``tests/rtl/tdc_decode_test.sv`` on the 18
  states of Table 3.4 of Portable design of ADPLL for TV applications).
- The held node is chosen so that the held state is static at every weight code (the dco bench's
  hold run, ``doc/ring.md``; row B5 below).
- The buffer-delay offset carries four fractional bits (``phase_offset`` of caiven_core).
- The ring is sized for about 3 mW, the DCO's share of the jitter budget (power bench; the jitter row
  is pending).
- cap_scale 0.8 lifts the lowest band at ff (dco bench, band_low at ff).
- The CI time is over the specification's aim while the loop bench runs over 25 minutes
  (``doc/loop.md``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 1
     - The count and the TDC fraction disagree by a whole DCO cycle near the retime decision point,
       so P jumps by 18 steps and the loop can hover.
     - still open (listed as retime_both_edges)
     - The logic unwraps each R_V increment against the one before, within three steps of the e
       wrap and by one cycle at most, so a slip there never reaches P while a real frequency offset
       does. On transistors the e wrap must be rotated onto the count's step (EDGE_ROTATE 12 at tt):
       with it the loop ran through that point, and without it the loop lost lock there
       (``doc/failures/lock_point_at_retime.md``). The lock point that meets the static phase error is
       the retime flop's decision point itself, so fref_s must still be retimed on both ckv edges
       with the TDC state choosing the count, as the case suggests.
     - ``tests/rtl/count_slip_test.sv`` (one-cycle slips both ways and a lasting slip, at the wrap with
       EDGE_ROTATE 0 and 12, and a slip away from the rotated wrap that must reach P); loop bench
       attempts 2 and 3 at tt (``doc/loop.md``). The model bench sweeps the starting phase over a DCO
       period at FCW 6 and 12 (start_phase_failures, ``doc/model.md``).
   * - 2
     - One miscount at the start of a frequency measurement shifts the whole result by 250 MHz.
     - fixed
     - The frequency count unwraps its first difference against the median of the first five, and
       each later one against the one before.
     - ``tests/rtl/frequency_counter_test.sv``: a slip of either sign on each of samples 0 to 5 and
       on two early samples leaves the total unchanged (a copy that starts from the first difference
       instead is off by 1,152 steps). ``tests/rtl/sequencer_test.cpp``: the same on each of the
       first five samples of the first band-search count of a cold start.
   * - 3
     - The proportional path is normalised with the integral path's gain, so the bandwidth misses at
       low FCW.
     - fixed in the logic
     - Gain normalisation measures the proportional unit on its own and stores g_P and the range
       beside g_I for each level.
     - ``tests/rtl/sequencer_test.cpp`` cold starts: g_P from 0.69 to 1.48 and g_I from 0.81 to 2.27
       against the ring's own values, x1, x3 and x9. Bandwidth and peaking in the model at FCW 6 and
       12 are pending.
   * - 4
     - A multi-bit level request can be synchronised into a level nobody asked for.
     - fixed
     - A request and acknowledge handshake: only the request bit is synchronised, and the tile holds
       the level bus until the acknowledge.
     - ``tests/rtl/sequencer_test.cpp``: skewed level bits (only the final level is read) and a
       request during a level change (acknowledged only after the change).
   * - 5
     - A signed mean lets an early clock of any size pass the static phase error row.
     - fixed
     - Each edge's error is wrapped to within half a period, averaged, and reported as a magnitude.
     - ``tests/measure/test_measure.cpp``: leading and lagging clocks of unequal size.

Findings of the review of the typical loop
------------------------------------------

The landed typical loop was reviewed by reading every block, bench and the logic, with two findings
(A1, A3) checked by simulation. A row names the bench or test that covers it, or stands in
``signoff/pending`` until that bench is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Lopsided ring edges make the TDC steps alternate (13.2 to 15.4 ps against 20.0 to 25.5 ps at
       tt, 3.045 GHz, DNL -0.28 to +0.40 before mismatch).
     - blocks tdc_dnl
     - Edge slopes matched at the crossing, dummies of the in_int gate on every node, and a sampler
       whose decision instant does not move with the common mode.
     - Ring slopes at the crossings from one run of the dco bench's deck at each corner's 3.0 GHz
       preset (``doc/ring.md``): matched within 3% to 9%, steps still 15.5 to 22.9 ps at tt. The tdc
       bench (``benches/bench_tdc.py``, in signoff) takes the 18 crossings of the real ring and each
       real sampler's decision on a replay of that ring. The 2-fin StrongARM decided 14.9 ps after
       fref_s at the low crossings against 5.5 ps at the high ones, 0.996 LSB at tt (seed 8, 0dbbdae).
       A 12:4 skewed pair reads the low crossings 1.6 ps earlier and gives 0.321 at tt (seed 8,
       a4ac29b), but stops the power bench and is not in the product. Not met; the ring's crossings
       alone reach 0.409 under mismatch.
   * - A2
     - 2-fin sampler pairs against the ring's real slope give about 0.28 step worst over 8 seeds.
     - blocks tdc_dnl
     - Input pairs sized for the ring's slope within the node budget: 16 fins of sampler gate on each
       node, as 8:8 (commit cdece4a, 0.700 at tt) and then 12:4 (a4ac29b). Neither is in the product,
       nor is the track-and-hold sampler with four-fin pairs of commit f5d2204.
     - tdc bench under seeds 1 to 8, delvtrand on every device of the ring run: sampler mismatch
       moves a decision by about 1.0 ps (one sigma, tt, a4ac29b). tdc_dnl not met.
   * - A3
     - Bias noise reaches all sixteen loads unfiltered (about 9.8 ps from vbp alone).
     - blocks jitter
     - A quiet reference and an RC on vbp with its pole well below 100 kHz.
     - ``benches/bias_noise.sp`` (.noise of bias_mirror at tt with the 600 load fins) and df/dvbp from
       the dco bench's deck, worked into a jitter share in ``doc/bias_dac.md``. The jitter row itself
       is pending with the model.
   * - A4
     - The load current follows vdd and a resistor, so at ss bands 22 to 31 leave their mode and no
       band reaches 3.0 GHz.
     - blocks band_high at ss
     - A bias that holds the load against the pull-down over corners, and a band plan overlapping by
       20% with the worst corner's fine range.
     - dco bench rows band_low, band_high and band_overlap at tt, ss and ff, with mode_jump_bands
       (bands out of the interpolating mode) printed at each.
   * - A5
     - The range code is a digital gain, so at FCW 6 the proportional path clamps within 1.3 to 1.75
       steps.
     - blocks bandwidth_low
     - A range input on dco_ring (1, 3 or 9 unit capacitors behind each switch).
     - Built in ``spice/dco_ring.sp``; the unit at each range from a run of the dco bench's deck
       (``doc/ring.md``). Model bench bandwidth and peaking at FCW 6 and 12 at tt, ss and ff
       (``doc/model.md``). The ranges give 1.6 and 2.4 to 3.1 times the unit instead of 3 and 9, and
       the unit is 4.38 MHz instead of 1.0, both open.
   * - L1
     - The count-slip correction keeps a wrong cycle at an FCW change (\|P\| 134 steps at 0.5 µs).
     - blocks relock
     - The previous increment is primed with the new FCW and the first interval at it is corrected
       against that increment, with a true modulo fold. Skipping the correction there, as first
       built, let a slip through when the interval ended at the wrap
       (``doc/failures/level_change_slip_at_switch.md``).
     - ``tests/rtl/sequencer_test.cpp`` FCW changes 12 to 6, 6 to 12, 12 to 11 and 11 to 12 at
       EDGE_ROTATE 0 and 12 and six sampler skews: the first compared P within one step. A copy
       without the priming gives 18 to 235 steps. ``caiven_model relock-parts`` with the weights at
       50 ps: -3.06 steps where the skip gave -21.06 (model, block runs of 0baeaad).
   * - L2
     - An invalid TDC word decodes as e = 0.
     - breaks lock hold
     - An invalid word advances R_V by the previous increment and counts towards loss of lock.
     - ``tests/rtl/sequencer_test.cpp``: one invalid word in a locked run leaves lock as it was at
       EDGE_ROTATE 0 and 12 and \|P\| as it was at rotate 12. At rotate 0 \|P\| reads one step more for
       that cycle, a listed miss (signoff/pending sequencer_invalid_word). Three lose lock and
       recalibrate.
   * - L3
     - The phase offset is in TDC steps and applied only at the seed.
     - blocks relock_phase
     - An offset held in time per level and subtracted from P every cycle.
     - ``tests/rtl/sequencer_test.cpp`` FCW changes: clk_out within one step of the reference edge
       0.5 µs after each change. Model bench relock_phase, worst of 64 switches from 16 start phases and
       4 request instants in the worse direction, 18.7, 28.0 and 12.7 ps at tt, ss and ff (model at
       0de3e3b on block runs of ada104f and 40b0ea5), with phase alignment settling for 128 cycles
       and counting over 63 (doc/failures/relock_phase_alignment_window.md).
   * - B1
     - The dco bench feeds the ring from ideal sources.
     - band rows not from the IP's blocks
     - The dco bench runs the real bias, DACs, drivers, samplers and buffer.
     - ``benches/bench_dco.py`` at tt, ss and ff: every block is a cell of the bench and a missing one
       fails it; the only sources are the supply and the driver inputs.
   * - B2
     - Power is not held to 3.0 GHz, and the logic's inputs carry no gate or wire.
     - power and static phase error on the wrong load
     - The power bench fails off 3.0 GHz, and every logic input carries its gate and wire.
     - Power bench: it finds its own band and code for 3.0 GHz from open-loop runs of the same deck
       and fails unless clk_out is within 0.5% of 3.0 GHz. Loop and power decks: a ``logic_input``
       (the kit's INVx1 input and a wire) on state, count, clk_ref and align.
   * - B3
     - The transistor loop takes 64 to 71 CPU minutes, and make loop fails on a new machine.
     - CI time
     - A cheaper loop deck or the two-run scheme, and .ci/run installs what the plots import.
     - Weight DACs of 78 devices instead of 268 (``doc/bias_dac.md``). The loop bench runs the two-run
       scheme at every corner (``doc/loop.md``): 2,065, 1,926 and 2,310 CPU seconds at tt, ss and ff,
       with transistor runs of 1,306, 1,184 and 1,607 s on 1,045 devices (signoff run of 7e4d01c), over
       the 30 minutes at every corner (signoff/pending loop_run_time); that run took 51.3 minutes
       (signoff/pending ci_time). ``.ci/run`` installs matplotlib and
       checks the import; ``make loop`` runs the 48-cycle loop at tt as the ``loop_typical`` bench, which
       locked at 189bcd8 in 4,228 CPU seconds (14.5 ps, schematic, ``doc/loop.md``).
   * - B4
     - The lock point is the retime flop's decision point.
     - blocks static_phase_error
     - The retiming decided half a DCO period from the lock point.
     - Retime and counter benches (``doc/tdc_counter.md``): a ckv fall decides ckr, and the count
       moves by one where ckr moves; loop bench static_phase_error, 11.5, 1.8 and 3.7 ps at tt, ss
       and ff (``signoff sim`` at 644b9b1, schematic).
   * - B5
     - Holding one main node does not stop the ring at every placement, and the redesigned ring was
       shown held only through the operating point that every dco bench transient starts from.
     - every ring figure starts from the held state
     - n8 is pulled low by a 16-fin NMOS against its load, and the main input alone switches a stage,
       so one held node stops the nine-stage loop at every code.
     - dco bench hold run (``benches/bench_dco.py``, ``doc/ring.md``): the held ring with the bypass
       closed, bands 0 and 31, I = 0 and 127, loads off and all on at every range, 5 ns windows after
       each change. Widest swing 0.61, 0.90 and 0.36 mV against 5 (hold_swing_mv), closest sampler pair
       111, 88 and 144 mV against 50 (hold_pair_mv) at tt, ss and ff (``signoff sim``, commit
       db0731d, schematic). The hold device tied off in a scratch copy gives a pair 3.0 mV apart.
   * - R1
     - A transistor run started from a behavioural fit is not in lock.
     - blocks lock
     - The whole loop on transistors first; any fit from the same deck, with the logic preloaded.
     - Loop bench, two-run scheme (``doc/loop.md``): the model settles on the parabola fitted from a
       band run of the same deck at the same step, released on the same clk_ref rise from the same
       held state, and the transistor run is preloaded with the settled integral word, the tracking
       gear and a full lock count, with its ring placed on the seed's fref_s rise. The band run
       measures each setting over a whole reference cycle, and tt, ss and ff held \|P\| within 1.0, 1.44 and 0.63 steps (``signoff sim``
       at 644b9b1); ff runs at a 2.5 ps step limit.
   * - R2
     - Ten cycles can not judge the model against the transistors.
     - model_agreement
     - clk_out edge times against fref_s compared, never P alone.
     - Loop bench model_agreement: clk_out after fref_s over the ten samples after a 5-step
       reference step, transistors against the model started from the same codes, settled word and
       ring phase, each from its value before the step; 4.9%, 13.6% and 8.7% at tt, ss and ff
       (``signoff sim`` at 644b9b1).
   * - R3
     - One stored phase offset can not serve every corner.
     - static_phase_error at ss and ff
     - A phase-alignment calibration through one more sample_flop.
     - Sequencer built: ``tests/rtl/sequencer_test.cpp`` cold starts align clk_out within one step
       with buffer delays of 30 and 45 ps. The flop is in the analog top (``align``, bridged to
       the logic in the loop deck). The loop bench starts from an offset set from the buffer delay
       that it measures at the corner, so the alignment itself is not run on transistors.
   * - R4
     - A slow vbp filter is still settling when calibration ends.
     - cold_start
     - A bypass switch across the filter resistor and a counted wait.
     - Sequencer built (``bias_bypass`` closed while held, ``tests/rtl/reset_test.sv``). The wait
       before band search is 65,536 cycles (262 us), 3.6 filter time constants at ss
       (``tests/rtl/sequencer_test.cpp``: exact length, held codes, bypass open, no count; an override
       start never waits). The model slows the ring by the leakage drop with the filter's time
       constant after the bypass opens, from the bias note's hand runs typed in, not measured by the
       model bench (signoff/pending bias_wait). ``caiven_model FILE bias-wait`` and
       ``tests/model/test_model.cpp`` compare a 256-cycle wait with the core's: at ss and FCW 12 the
       ring moves by 0.14% against 0.004% from band search to lock.
   * - R5
     - The run-time budgets do not close.
     - CI time
     - Each bench fits only what it uses, and fewer devices in the weight DACs.
     - Model bench: every band at three codes, the two settled bands finely, the unit at each range,
       one geometry run and the decision runs, each ring run starting from a held
       operating point found once a corner for each code. It takes 10.4, 13.0 and 13.9 CPU minutes at
       tt, ss and ff against its 15 (``signoff sim``, commit c73e179). The dco bench, built the same
       way, takes 11.6, 15.5 and 15.4 against its 20 (commits e35091b and 47ce813). CI time pending.

Findings of the review of the corner loop
-----------------------------------------

The landed corner loop (bands at every corner, the tdc bench, the sequencer and level registers, the
C++ model and the two-run loop at tt, ss and ff) was reviewed against the rows still to come, the
logic's flow and mode changes, and the truth of the loop and model figures. B5 to B9, L5 and L6 are
built here. The others belong to the duty, jitter and wire-load work, the flow and the tdc sampler, and
each names the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B5
     - static_phase_error measured the bench's placement: the bench put a clk_out rise on the seed's
       fref_s rise, took six samples, and preset the offset from its own formula, while the
       alignment flop decides 36.2, 63.5 and 17.8 ps after fref_s at tt, ss and ff, where the product
       would lock.
     - blocks static_phase_error
     - A matched delay in the alignment flop's clk_out path (``align_path`` in
       ``spice/caiven_analog.sp``, doc/failures/align_decision_delay.md). The loop bench measures the
       sampler, retime and alignment-path instants at the corner, runs the model's cold start with
       phase alignment on a core built with the deck's own EDGE_ROTATE, starts the transistor run
       from that state and lock point, and takes the mean over eight samples in lock with their
       drift (doc/failures/loop_model_edge_rotate.md, loop_model_retime_search.md).
     - Alignment-path block runs: the decision falls 2.2 ps before, 0.1 ps after and 1.1 ps before
       the fref_s rise at tt, ss and ff (standalone at 1788595). Loop bench (``signoff sim`` at
       775da50, schematic): locked at every corner, static phase error 8.0, 9.0 and 1.0 ps with a
       drift of 6.4, 19.1 and 6.3 ps over the eight samples. At ss the deck still starts about a step
       from its lock point. On the ring scaled by three the offset search took a lock point half a
       period away, whose phases averaged to a few ps, and the deck ran 0.1% fast at ss from the
       band run's parabola; the search now averages across the wrap and the bench runs the codes near
       the preset (doc/failures/loop_lock_scaled_ring.md). CI run of ece42a6: locked at every corner,
       16.4, 17.8 and 5.3 ps with a drift of 11.3, 9.8 and 2.8 ps, the deck still placed 17 to 24 ps
       early at tt and ss.
   * - B6
     - The model's ring runs on ideal bias and weight sources, and its bias settling is typed in.
       Scaling the ss band points by 0.9987, about what the real blocks give, moved the bandwidth at
       FCW 12 from 4.18 to 4.71 MHz and the relock from 28.0 to 17.4 ps.
     - bandwidth, peaking, relock and cold_start rest on inputs that are not the IP's blocks
     - The settled band of each FCW (seven codes), its two neighbours (I = 64), and the unit,
       geometry and df/dvbp runs take vbp and both weights from the real bias_mirror and weight_dac
       through their logic drivers. The other bands run at I = 64 only, where band search reads
       them, on sources from a run of the real blocks. The vbp step comes from operating points of
       the bias with the 600 load fins on vbp (bypass closed and open), its time constant from an AC
       run of the filter, and df/dvbp from ring runs at ±2 mV.
     - Model bench (``signoff sim`` at 11a15ac, schematic block runs): a step of -0.317%, -0.847% and
       -0.148% with 50.0, 71.9 and 32.1 us at tt, ss and ff, the real blocks 0.02% to 0.13% below
       the sources; ``tests/model/test_bench_model.py`` (time constant, vbp step, one-code bands).
       The relock still moves from 28.0 to 17.5 ps on the 0.9987 scaling (signoff/pending
       model_figure_spread).
   * - L6
     - Band search fails on one start phase at ss: the ss file with every band point scaled by 0.9965
       ends in cal_fail from a start of 13.5 steps (0.9957: two starts), where the count of band 30
       slips on two samples in three and the median of pair sums unwraps the whole count a cycle low.
     - blocks cold_start and the model rows at ss
     - The first difference of a count is unwrapped against the mean of the first eight, in which a
       slip on any inner sample cancels (``doc/failures/count_slips_two_in_three.md``).
     - ``tests/model/test_model.cpp``: 16 start phases on the ss file scaled by 0.9957, 0.9965, 0.9987,
       1.0 and 1.003 at FCW 12 and 6, every start locks in one band (160 of 160 at 2aeaeb6);
       ``tests/rtl/frequency_counter_test.sv``: slips on every third and on two samples in three, and
       opposite slips on samples 0 and 8. At 0.9965 the bandwidth run reads 4.71 MHz and 0.57 dB at
       FCW 12 (caiven_model at 2aeaeb6, model).
   * - L5
     - The sequencer waits without a bound: with constant invalid words or a level that never locks,
       cal_fail never rises and no level request is acknowledged.
     - hangs the tile silently
     - COUNT and CLOSE_WAIT end in FAIL after WAIT_LIMIT (1024) cycles, a level is calibrated again
       at most RETRY_LIMIT (3) times, and FAIL still takes requests
       (``doc/failures/sequencer_unbounded_waits.md``).
     - ``tests/rtl/sequencer_test.cpp``: a stuck sampler in band search, before the seed and after
       loss of lock, and a level that never locks, each with a request acknowledged from FAIL and then
       served, at EDGE_ROTATE 0 and 12. Logic bench: a stuck sampler and a level that never locks
       (2 failures of 16 checks, the two level changes, ``signoff sim`` at f5ccf87).
   * - B7
     - model_agreement as a share of the step passes loop gains from 0.55 to 1.6 times nominal, and
       the compared model took nominal instants.
     - the row could pass a loop whose bandwidth row fails
     - The largest difference over the ten samples after the step as a share of the model's own
       correction, and the compared model fed the instants measured at the corner.
     - ``tests/measure/test_loop_figures.py`` (known answers, a wrong step sign, the worst sample in
       either order, garbled inputs). Loop bench at 775da50: 12.9% at tt and 13.1% at ff, 37.3% at ss,
       not met after three attempts (signoff/pending caiven:spec:model_agreement).
   * - B8
     - Bandwidth and peaking at ss read the loop's slow cycle: +1.10 dB at 500 kHz at FCW 12, where
       the linear loop peaks at 0.79 dB near 1.5 to 2 MHz.
     - peaking and bandwidth move by 0.5 dB and 0.5 MHz on 0.13% input changes
     - Windows of at least four tone periods, tones below 1 MHz at least 148 ps deep, and the spread
       over five shifted files beside each figure in ``doc/model.md``.
     - Model bench and ``tools/model_spread.py`` at 11a15ac (model): peaking at ss, FCW 12, 0.53 dB
       (0.52 to 0.55 over the shifted files) against 1.10; the tone-window case in
       ``tests/model/test_model.cpp``. Still open: the low-tone points move with the tone's depth by
       up to 0.5 dB, and the bandwidth at FCW 12 still moves from 4.18 to 4.71 MHz on the 0.9987
       scaling (signoff/pending model_figure_spread).
   * - B9
     - CI took 62.5 minutes on eight cores and 228 CPU minutes: the power bench reran the loop's band
       run, about 15 ngspice runs shared 8 cores, both loop runs hold the ring 9 ns, and the unit
       suites ran one after another.
     - CI time
     - The power bench's own short search, one ngspice run at a time in the dco and tdc benches,
       run lengths of the dco bench's windows predicted from three bands, the unit suites side by
       side and beside signoff, and the CPU time printed. A 2.44 ns hold failed twice, with the uic
       start and from an operating point (doc/failures/loop_short_hold.md).
     - Power bench: 3.126 mW at 3.0012 GHz in one run, 80 CPU s in ``signoff sim`` at tt (bench of
       462cdc0). dco bench: 643, 1,038 and 873 CPU s at tt, ss and ff with the band figures unchanged
       (standalone at 412dc40). Unit suites side by side: 446 passed in
       about 90 s of wall time. A clean-clone CI run of 7e4d01c took 51.3 minutes on eight cores
       and 222 CPU minutes, over the 150 (signoff/pending ci_time).
   * - A7
     - The real ring driving out_buffer gives a duty cycle of 54.0% at tt, 54.2% at ss and 53.5% at
       ff before mismatch, because the buffer's first inverter trips about 60 mV below the node's
       mid-swing.
     - blocks duty
     - The first two inverters of the chain are an rvt NMOS against an slvt PMOS, which trip at the
       node's mid-swing at every corner; n1, n7 and n8 carry the same input pair. A set/reset latch
       taking both edges from rising node edges gave 1.27 to 1.63%, but its transients stopped the
       dco, model and loop benches (doc/failures/latch_buffer_timestep.md).
     - Duty bench, the real ring into out_buffer under 8 mismatch seeds: 1.33, 1.36 and 1.34% at tt,
       ss and ff (signoff sim of 74ea7fa, schematic; doc/duty.md).
   * - A8
     - One proportional unit is 0.46 fF of switch parasitics against a 0.19 fF capacitor and drops
       out above about 0.6 V, so it moves a cycle by 0.146% and dithers 1.7 to 2.3 ps rms.
     - jitter, relock_frequency margin, range calibration
     - A switched MOS varactor, or a switch that conducts at every node voltage.
     - Not in the product yet (signoff/pending proportional_unit, proportional_range and
       sequencer_cycle_frequency). A complementary MOS varactor unit of 3 fins a type, with range groups
       of 6 and 18 fins and its lines from static gates, was built on the scaled ring and run but not
       taken: its probe gives a 289 aF mean step at tt with ratios 3.000 and 9.00 at tt, ss and ff, and
       the ring 1.31 MHz a unit at tt with ratios 2.85 and 8.20 (schematic, fbea82c and fc4ec4f, not
       landed). It adds 23 to 40% to a ring run's CPU and moves the tt preset from I = 57 to 93, so
       every preset, the loop and model benches and the wire-load study must be rerun with it.
   * - L8
     - The fine phase term reaches the proportional loads and switches one load every other cycle.
     - jitter, relock_phase margin
     - The fine term acts on the integral path only, with a one-cycle kick of the integral
       sigma-delta for its proportional action.
     - Sequencer test: no proportional code on any edge with the fine window open, at both rotations.
       Model: the wander at FCW 12 on the committed ss file fell from 4.82 to 1.58 ps rms
       (doc/failures/fine_term_proportional_kick.md); the relock rows are read from the worst pair of
       the level-switching run in the model bench.
   * - A9
     - The jitter budget does not close with margin at ss, and the kit's cards give no flicker
       parameters.
     - jitter
     - The flicker assumption stated, the figure with and without it, stacked 20 nm gates checked;
       the ring scaled by three in fins and capacitors.
     - Model bench (ISF kicks, .noise at bias points, the model's sum): on the first ring 3.91, 7.22
       and 2.69 ps at tt, ss and ff; on the scaled ring with the static buffer 2.62, 4.53 (4.28 ps
       without the ring's flicker) and 1.99 ps (signoff sim at 74ea7fa, acbacd1 and 2033c3f),
       estimates of the model fed by schematic block runs (doc/jitter.md). benches/stack_noise.sp
       compares l = 40n with two stacked 20 nm gates.
   * - A10
     - The proportional, range, bank and hold nets ignore wire_scale, and no device has junction
       areas, so the doubled-load study would miss a unit about 30% larger.
     - wire-load study
     - wire_scale on every ring-side net, junction areas on every device.
     - wire_scale now multiplies the bank, complement, hold, stage, proportional and range nets and
       the state wires. benches/junction.sp shows that the kit's cards give no junction capacitance
       without instance geometry, and only the model's default coefficients with it
       (doc/junction_capacitance.md). ``make wire-study`` ran every row's bench at wire_scale 2
       (doc/wire_loads.md against the CI run of 591c485): every met row stays met, tdc_dnl grows by
       0.03 to 0.10 LSB and the jitter at ss by 0.14 ps (signoff/pending junction_areas).
   * - L9
     - A level's running integral word is never written back, so a level revisited after a drift
       starts from its calibration-time word.
     - relock after drift
     - Store the running word and phase offset when a level is left.
     - Sequencer test: the return to a level after a 0.5% drift reads -0.025% and 0.94 steps at
       0.5 us (doc/failures/level_write_back.md). Model: the level-switching run's drift case. A level
       not visited during the drift still loads its old word (signoff/pending level_drift_stale).
   * - L4
     - The datapath can not close 250 MHz at the slow RVT corner, even with a whole cycle
       (-4.68 ns from the falling-edge capture to the integral sigma-delta).
     - blocks flow_setup_slack
     - A bare retime on the falling edge, the decoded and measured phases registered, P saturated
       before an 8-bit gain multiply, the integral path one cycle later.
     - Flow bench, the stock ASAP7 flow on lvt cells (doc/flow.md): routed with no violation and hold
       met, setup -4.261 ns at the slow corner and -1.210 ns at fast (signoff sim at e3ebbb6, routed
       layout). The restructuring is not built yet (signoff/pending flow_setup_slack).
   * - A6
     - tdc_dnl reads 0.996 LSB at tt (seed 8). The sampler's common-mode lag is the largest share
       (about ±0.51 LSB), and two failure notes described sampler fixes that the product's
       sample_flop does not hold.
     - tdc_dnl, after the rest of the specification
     - A sampler whose decision instant is flat within ±1 ps over the crossing levels at every
       corner, stages 0 and 4 matched, the load kept in saturation.
     - The notes ``doc/failures/sampler_latch_state.md`` and ``sampler_unboosted_hold.md`` now say
       that their fixes belong to the sampler of 7378d33, which was not kept. The row stays open with
       three recorded attempts (signoff/pending tdc_dnl).

Findings of the review after the corner loop
--------------------------------------------

The landed corner loop with the duty and jitter benches was read in a clean-clone CI run: the loop
bench's logs at tt, ss and ff, the output buffer and the duty, model and jitter figures. Each finding
below has its repair and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A11
     - out_buffer's first two inverters and the ring's buffer dummies paired nmos_rvt with pmos_slvt
       to put the trip point at mid-swing, outside the kit's low-threshold models that the design
       uses, and the trip point was checked at tt, ss and ff alone.
     - duty
     - A 2:9 lvt input pair on n0 and as the dummy on every other main node (11 fins of gate, as
       before), and a 3:8 lvt second inverter. A 2:9 second inverter stretched the duty to 3.50%
       (doc/failures/buffer_lvt_second_inverter.md).
     - Duty bench, 8 seeds: 1.76, 2.06 and 2.05% at tt, ss and ff (signoff sim of 38839f1,
       schematic). At the slow cold crossing (ss, -40 °C) 3.82%, a miss, because the lvt trip point
       falls 37 mV from 125 to -40 °C (doc/failures/buffer_lvt_cold_crossing.md, signoff/pending
       duty_cold_crossing). The fast hot crossing at 0.665 V is not measured, since the ring at the
       ff presets runs at 2.21 GHz there.
   * - A12
     - The model bench prints 4998 ppm/mV of supply sensitivity at ss, so 1 mV of supply moves the
       ring by 0.5% against a 70 mV supply range.
     - datasheet, crossings
     - State it in the datasheet with the supply noise a tile may have.
     - doc/datasheet.md, Supply sensitivity: the model bench's figure holds the ring's code drives at
       the nominal supply while vdd moves, which overstates the IP's sensitivity, and the analog top's
       own figure is not measured (signoff/pending supply_sensitivity). At the crossings (dco bench,
       ``make crossings``, doc/crossings.md, schematic) the bands reach 3.0 GHz with margin at tt at
       0.665 and 0.735 V (4.800 and 5.207 GHz), at ff at 0.665 V and 125 °C (4.969 GHz) and at ss at
       -40 °C (4.155 GHz), where bands 29 to 31 leave their mode (signoff/pending band_overlap_slow_cold).
   * - A13
     - The jitter estimate took the TDC quantisation as uniform over T/18, while at ss the sampler
       decisions make steps of about 8 and 29 ps.
     - jitter
     - The quantisation from the step widths that the model's sampler crossings and decision instants
       give at the lock point, the larger of w_lock^2/12 and sum(w^3)/(12 sum(w)).
     - Model test of the step widths (known steps, both orders, garbled input). Model bench: TDC share
       1.83, 1.73 and 1.84 ps, jitter 2.97, 4.71 and 2.45 ps at tt, ss and ff (signoff sim at 917e0a0,
       estimate of the model fed by schematic block runs). The steps carry no mismatch; the widest
       step of the tdc bench's worst seed at ss would give about 4.92 ps (doc/jitter.md).
   * - B10
     - The loop bench judged the static phase error while the transistor deck still settled: it landed
       10.7 to 24.3 ps from its planned clk_out and moved up to 11.3 ps over the judged samples.
     - static_phase_error, model_agreement
     - The deck starts on the model's override start nearest its lock point, placed by a run of the
       deck itself up to the seed. The cause of the placement error was three early errors: the
       bridge delay, the start scaled from another code, and the ring's speed-up after its release
       (doc/failures/loop_start_placement.md). The mean is taken over the last eight of fifteen samples
       in lock, and a run whose halves differ by more than 3 ps prints no static phase error.
     - Loop bench (doc/loop.md): the start lands within 1 ps of its plan at every corner (signoff sim
       at 5dba4d2, schematic). At ss the override start has no fine phase term, and clk_out creeps
       within a TDC step over the bound, so the row is open there (signoff/pending
       static_phase_error, doc/failures/loop_override_wander_ss.md).
   * - B11
     - At ss the transistor loop corrected about 1.4 times faster than the model after the reference
       step.
     - model_agreement
     - The proportional unit is measured on a settled ring. The local K was already in the model's
       tuning curve, and the uneven DAC steps came from the same speed-up after the release.
     - Loop bench at 5dba4d2: the unit at ss reads 3.45 MHz against 2.41 before, the codes around the
       preset step by 4.36 and 4.51 MHz, and model_error_pct reads 7.1, 7.8 and 11.1% at tt, ss and ff
       against 75.3% at ss (doc/failures/loop_unit_after_release.md).
   * - L10
     - The relock rows took their worst over the plain switches alone, while the model's level run read
       0.154% and 99.6 ps at 0.5 us at tt for a level not visited during a 0.5% drift.
     - relock_frequency, relock_phase
     - The sequencer keeps the ring's drift and carries it into every stored word through each level's
       slope on its own side of mid code. A level whose lock code would lie more than 40 LSB from mid
       code is calibrated on the neighbour band. The rows take their worst over every judged switch,
       the drift switches included.
     - Model bench, signoff sim at 79d62e2 (model fed by schematic block runs): 0.0157%, 0.0162% and
       0.0146% and 3.7, 2.1 and 3.0 ps at tt, ss and ff, the level at FCW 7 not visited during the
       drift reading -0.7, 0.1 and -2.1 ps. A first carry through the mid-code gain read 69.7 and
       215.7 ps at tt and ff (917e0a0, doc/failures/level_drift_stale.md). Sequencer test cases for the
       slope and the neighbour band.
