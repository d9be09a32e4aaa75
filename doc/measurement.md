# Waveform measurement

The benches save node voltages with ngspice `wrdata` and pass the files to `caiven_measure` (tools/measure, built by `make measure` into build/bin). Every figure that a bench takes from a waveform, such as a DCO frequency, a duty cycle or the static phase error of the loop, is computed there, so the definitions below hold for every bench.

## Input files

`wrdata` writes whitespace columns. With `set wr_singlescale` off (the ngspice default) each vector comes with its own copy of the time, as `time v1 time v2 ...`. With `set wr_singlescale` on, the time is written once, as `time v1 v2 ...`. Both layouts are read. The file is taken as paired when it has an even number of at least four columns and every even column repeats the first one exactly. An optional header line from `set wr_vecnames` is accepted.

A signal is selected by its position among the written vectors, counted from 1 and not counting time, or by its header name (for example `v(clk_out)`). The reader rejects a file that is missing, has fewer than two rows, has a row of another width, holds anything that is not a finite number, or whose time runs backwards. A rejected file is an error, never an empty result.

## Definitions

We take an edge where the signal crosses the threshold, and its time by linear interpolation between the two samples on either side. A rising edge needs the earlier sample below the threshold and the later one at or above it, and a falling edge the reverse. There is no hysteresis, so a signal that chatters near the threshold gives extra edges. The threshold is a voltage or `mid`, the middle of the signal's own minimum and maximum inside the window.

Every figure uses a window [FROM, TO] in seconds. An edge counts when its interpolated time lies inside the window, ends included.

| Figure | Definition |
|---|---|
| period | (last rising edge - first rising edge) / (N - 1) over the N rising edges in the window, which is the mean of the N - 1 cycle periods |
| frequency | 1 / period |
| duty cycle | Sum of high times over the sum of periods, for each cycle from one rising edge in the window to the next. The high time runs from the rising edge to the first falling edge after it. A cycle without a falling edge is an error |
| phase error, one cycle | For a reference rising edge in the window, the time to the next rising edge of the clock, less one local clock period when that exceeds half of it. The local period is the spacing of the two clock edges around the reference edge |
| static phase error | Magnitude of the mean of the per-cycle phase errors |
| bus word | At each falling edge of a clock in the window, the bits (bit 0 first) read against the clock's threshold as a two's-complement word, scaled by 2^-FRACTION. The logic's outputs change on the rising edge, so they are stable there |
| DNL | For N transition times folded into one period T, the width of each step (the last step wraps to the first transition) over T/N, minus 1 |

The per-cycle phase error therefore lies within half a clock period of zero. It is positive when the clock edge follows the reference edge and negative when a clock edge just before the reference edge is nearer. A reference edge without a clock edge on both sides is skipped. The static phase error is printed as a magnitude because the limit is a lone maximum, so a leading clock can not pass as a negative figure. The signed mean is printed beside it for the loop bench, which checks the sign of the correction.

Too few edges is an error. A period or duty cycle needs two rising edges in the window, a phase error needs one usable reference edge, and a DNL needs two transitions.

## Command-line tool

Every command prints `name = value` lines on stdout in SI units (percent where the name says so). It exits with 1 and a message on stderr for a bad file, a missing signal or too few edges, and with 2 for a bad command line.

| Command | Arguments | Output names |
|---|---|---|
| info | FILE | rows, signals, single_scale, start_s, stop_s |
| edges | FILE COLUMN THRESHOLD FROM TO [rise\|fall] | count, edge_1 ... edge_N |
| freq | FILE COLUMN THRESHOLD FROM TO | cycles, period_s, frequency_hz, period_min_s, period_max_s |
| duty | FILE COLUMN THRESHOLD FROM TO | cycles, duty_pct, duty_error_pct, duty_min_pct, duty_max_pct |
| phase | FILE REFCOL CLKCOL THRESHOLD FROM TO | cycles, phase_error_s, phase_signed_s, phase_worst_s |
| phase-cycles | as phase | as phase, then time_K and error_K for each used reference edge |
| dnl | FILE PERIOD | steps, lsb_s, dnl_min_lsb, dnl_max_lsb, dnl_worst_lsb, dnl_K_lsb |
| word | FILE CLOCK THRESHOLD FROM TO FRACTION BIT0 [BIT1 ...] | samples, word_min, word_max, word_mean, then time_K and word_K |

duty_error_pct is |duty_pct - 50|. phase_worst_s is the largest per-cycle magnitude. The dnl command reads whitespace-separated transition times in seconds, in any order and from any period.

## Bench runner

Signoff runs `python3 benches/run.py NAME` from the project root. run.py imports benches/bench_NAME.py and calls its `main(context)`. An unknown bench or any exception gives a message and a non-zero exit. The helpers in benches/spicerun.py write decks into the work folder (title line, then `.include` of the header, the leaf netlist and the levels above the leaf cells), run ngspice in batch mode on one thread, and fail on a non-zero exit, an abort or error line in the log, or a failed measure. A `.control` block gets a closing `quit`, because ngspice in batch mode otherwise runs the analyses a second time. The CPU seconds of every run are taken from the kernel's accounting of the child process.

Outside signoff, `python3 benches/run.py NAME --corner ss` builds its own header, netlist and start-up file under build/bench/NAME/ from signoff/caiven.limits.toml, signoff/caiven.toml and the PDK models. `--at wire_scale=2` (or vdd, temp, or any corner parameter) overrides one value, which serves for the corner crossings and the doubled wire loads.

Note that signoff reads stdout and stderr together. A bench prints figures only through `emit`, and progress only through `note`, which starts its lines with `#` so that they are never read as figures.

## Wire-load study

Nothing analog is drawn, so every net carries the estimated load wire_cap, and the ring and TDC nets carry wire_cap times wire_scale. These are the ring nodes and interpolating nodes, the stage source nodes (main and int of nor_stage), the bank nodes and their select complements, the hold node, every net of sample_flop, fref_s, and the route of the nine state outputs to the logic (the logic_input route in the analog top's deck, the state wires in the dco bench). The proportional and range loads of spice/dco_ring.sp do not carry wire_scale yet. Nor do the routes from the logic drivers to the ring (cap, prop, range, ring_en), the out_buffer and its dummies on the other ring nodes, which are kept alike, or the bias and weight nets. Three bench nets carry no wire at all and so stay unscaled: the sampler clocks fref_a and fref_b of the model bench's decision deck, fref_s of the sampler aperture deck, and the 1 fF state loads of the tdc bench. At wire_scale = 1 every netlist is the circuit it was before wire_scale was added to these nets. The power bench's first deck at tt (signoff sim at 7120a9b, schematic, 96 s CPU) wrote a clk_out waveform byte for byte equal to that of the same deck on the dco_ring and nor_stage of 254082e.

`make wire-study` runs every bench of signoff/caiven.toml at tt, ss and ff with `--at wire_scale=2` through `signoff sim`, one folder a bench under build/wire/, at most WIRE_JOBS (default 8) at once, and writes the commit and command of each beside its report. tools/wire_table.py then writes doc/wire_loads.md from those reports and the last `signoff run` (build/signoff/caiven/report.json with the spec/values.csv beside it): every row at each of its corners, the figure and margin at wire_scale 1 and 2, the move, and the runs. A missing report, figure or run record, or a figure that is not a finite number, stops it with an error. WIRE_BENCHES and WIRE_CORNERS narrow a trial, and WIRE_TABLE, WIRE_OUT and WIRE_BASE move its files. The rows of benches left out are then named under the table.

The kit's device cards give no junction capacitance unless the instance geometry is set (doc/junction_capacitance.md), so the netlists carry no junction areas yet.

## Tests

`make measure-test` runs its suites and ends with the total. The waveforms are written at run time into a scratch folder. They are trapezoidal clocks with 20 ps ramps sampled every picosecond, so every threshold crossing at the ramp centre is exact. They cover:

- a 2.5 GHz clock at 30% and at 70% duty, in both file layouts, so a factor of 2 or a swapped rise and fall fails;
- a 250 MHz reference against a clock that leads by 30 ps or 70 ps and lags by 30 ps or 70 ps, alternating lead and lag in both orders and mirrored, and a lag of 0.45 and 0.55 clock period for the wrap;
- the widest and narrowest duty cycle and DNL step in both orders;
- missing, garbled, ragged, one-row and non-numeric files, a missing column and too few edges, through the library and through the command-line tool;
- the dnl command on case files in tests/cases/measure: 18 transitions over many periods and out of order with three unequal steps (26, 11 and 23 ps against a 20 ps LSB, the last one the wrapping step), a garbled time, a single transition, a missing file and a zero period.

The spicerun suite uses the small logs in tests/cases/spicerun and a stand-in ngspice script put on PATH at run time, so it needs no simulation. It covers an abort that exits with 0, a failed measure, an error line, a non-zero exit, a time-out, a missing netlist, a leaf cell included twice, and the runner's handling of an unknown or failing bench.

The wire_table suite (tests/wire/test_wire_table.py) uses the reports in tests/cases/wire_table. It covers a known pair of reports read in both orders, a partial run, a missing bench report, run record, figure or base report, a figure the report states but its values do not hold, and garbled, non-finite and ragged figures.
