# Logic flow

The loop logic (caiven_core and its modules in rtl/, without the ngspice wrapper caiven_cosim.sv) goes
through the stock ASAP7 flow of OpenROAD-flow-scripts at `$FLOW_HOME`. flow/run.sh calls make on the
flow's own Makefile with flow/config.mk as the design configuration and a work folder of its own, on two
threads. Nothing of the flow is replaced: the project adds its configuration, its constraints and two
hooks of the flow (a hold repair after the clock tree, and a report of each corner's worst paths after
the final extraction).

The flow bench (benches/bench_flow.py) runs that script in a fresh folder, reads the flow's reports and
prints the figures of the three flow rows. `make flow` runs the same script into build/flow and draws
the routed metals into doc/flow_layout.png (tools/plot_layout.py, KLayout).

![Routed logic, M2 to M7](flow_layout.png)

## Settings

| Setting | Value |
|---|---|
| Front end | Yosys with its built-in read_slang, on the same rtl/ that the benches simulate |
| Cells | asap7sc7p5t, LVT (the plan puts every block on the kit's low-threshold devices) |
| Synthesis | CORNER = WC (SS, 0.63 V, 100 °C) |
| Timing corners | slow: WC NLDM Liberty; fast: BC NLDM Liberty (FF, 0.77 V, 25 °C) |
| Floorplan | 45% core utilisation, square, 2 µm margin, placement density 0.60 |
| Setup repair | at floorplan and placement, 10% of the violating endpoints, no last gasp |
| Hold repair | after the clock tree, 40 ps margin at both corners |
| Routing | M2 to M7, the platform's detailed router and its antenna check |
| Timing after routing | the flow's OpenRCX extraction, OpenSTA at both corners |

Setup repair after the clock tree and after global routing is switched off. In a trial with it on
(same RTL and constraints, 20 ps hold margin, not landed) it took about 20 CPU minutes and moved the
worst slow-corner path by 0.03 ns of its 4.5 ns overrun in the repairer's estimate. That trial's routed
setup slack was -4.187 ns at the slow corner, against -4.261 ns now (doc/failures/flow_run_time.md).

## Constraints

flow/constraint.sdc counts in ps and fF, as the kit's Liberty does. clk_ref is a 4,000 ps clock on its
port. The samplers and the count register are clocked outside the logic, so fref_s is a virtual clock in
phase with clk_ref. Both derates are 5% (0.95 early, 1.05 late) on cells and nets.

| Ports | Constraint | Reason |
|---|---|---|
| state, align | input delay 200 ps max, 0 min, against fref_s | sampler outputs a few tens of ps after the fref_s rise |
| count | input delay 1,100 ps max, 0 min, against fref_s | captured on ckr, up to one and a half ckv periods after fref_s at 1.5 GHz |
| level | false path | held by the tile from its request until level_ack, and read behind the request's synchroniser |
| rst_n, level_request, config_*, override_* | input delay 800 ps against clk_ref, BUFx2 driver | tile side, 20% of the period |
| every output | output delay 800 ps against clk_ref, 2 fF | 20% of the period |

state, count and align are taken on the falling clk_ref edge, so they have 2 ns from the fref_s rise.
The synchronised reset clears every register asynchronously, and its release is timed by OpenSTA's
recovery and removal checks, which the SDC keeps switched on. They show in the reports as the path group
`asynchronous`.

## Figures

The figures below are from the flow bench at commit e3ebbb6 (`signoff sim signoff/caiven.toml flow
--corner tt`, one run, routed layout with the flow's own extraction). The rows take the worst of the two
corners.

| Figure | slow | fast |
|---|---|---|
| worst setup slack | -4.261 ns | -1.210 ns |
| worst hold slack | 0.067 ns | 0.036 ns |
| reset recovery slack | 1.700 ns | 1.819 ns |
| reset removal slack | 0.113 ns | 0.052 ns |

| Row | Figure | Limit | Verdict |
|---|---|---|---|
| flow_setup_slack | -4.261 ns | at least 0 | missed |
| flow_hold_slack | 0.036 ns | at least 0 | met |
| flow_violations | 0 | at most 0 | met |

The violations are the detailed router's (0), the antenna check's after routing (0 nets, 0 pins) and the
final report's max slew, fanout and capacitance counts (0 each). The routed design holds 16,487 cells
without fillers: 1,138 registers, 8,149 multi-input cells, 2,855 inverters, 2,409 repair buffers (782 of
them hold buffers), 147 clock buffers and inverters, 1,139 tie cells (one for each register's unused set
input) and 650 tap cells. Synthesis gave 12,862. The cells take 1,786 µm² of a 3,414 µm² core (52%), and
the die is 62.6 µm on a side.

The run took 2,683 CPU seconds: 95 in synthesis, 287 in floorplan and placement, 83 for the clock tree
and its hold repair, 255 in global routing, 1,869 in detailed routing, 74 for fill and the final reports,
and the rest in make and the flow's scripts around them.

## Not met

Setup is not met at either corner. The worst path at the slow corner starts at a state register
captured on the falling edge and ends at the integral sigma-delta's code register on the next rising
edge (`state_captured` to `filter.integral_dither.code`): decode, R_V, P, the integral scaling and the
sigma-delta, which arrive 6.35 ns after the falling edge against the 2 ns of the half cycle. This is
the datapath of design review L4 (doc/failures/datapath_timing.md), and the flow can not close it. The
RTL must be restructured as L4 describes, which was not done here, and the item stays in signoff/pending
as flow_setup_slack and logic_timing.

The flow's CPU time is over the 20 CPU minutes that the plan gives the logic, reset and flow benches
together, mostly in detailed routing of 16,487 cells (signoff/pending flow_run_time).

Not run: KLayout DRC of the GDS, LVS (the flow's `make lvs` fails as installed), and a timing check of
the routed layout outside the flow. The slack figures are the flow's own OpenSTA on its own extraction.
