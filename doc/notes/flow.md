# flow: the trim search through the kit's OpenROAD flow

Files: `flow/run.py` (the script, bench `flow`), `flow/config.mk` (the flow's settings),
`flow/constraint.sdc` (the timing constraints), `flow/make_tracks.tcl` and `flow/fastroute.tcl`
(routing grid and global-routing capacity), `flow/corner_report.tcl` (the per-corner report,
run inside the flow's final report step).

    python3 flow/run.py [WORK] [--rtl FILE]

runs `$FLOW_HOME/Makefile` (OpenROAD-flow-scripts, platform ihp-sg13g2) on `rtl/trim_search.sv`
in WORK (default `build/flow`; under signoff `$SIGNOFF_DIR/orfs`), from an empty folder every
time, up to the final report step (6_report): synthesis (Yosys, slang front end), floorplan and
power grid, placement, clock tree, global route with the flow's repair, detailed route, fillers,
RCX extraction and timing at both corners. It streams no GDS (not needed for the three figures).
It prints, from the flow's own reports:

| figure | source |
|---|---|
| route_violations | detailed router's DRC count after its last iteration (metric `detailedroute__route__drc_errors` of 5_2_route.json, checked against the count in reports/.../5_route_drc.rpt) plus antenna-violating nets after routing |
| setup_slack_ns | worst setup (and recovery) slack, the lower of the slow and fast corners |
| hold_slack_ns | worst hold (and removal) slack, the lower of the slow and fast corners |

and '#' lines: each corner's setup and hold slack, the same for paths from THERM alone (the
plan's budget), cell count (fillers excluded), flip-flops, cell, core and die areas, the ports
that drive nothing, slew/capacitance/fan-out violations, and the run's CPU and wall time.

The stock reports name the worst slack over both corners only (6_finish.rpt's report_worst_slack,
6_report.json's finish__timing__setup__ws), so `corner_report.tcl` (POST_FINAL_REPORT_TCL), in
the same OpenROAD run, after the stock report, with the flow's SPEF and SDC, writes each
corner's `worst_slack` to reports/.../6_corners.rpt and as metrics
`finish__timing__{setup,hold}__ws__corner:{slow,fast}` in 6_report.json. The script reads the
metrics, checks them against the report, and checks that the worse of the two corners equals the
stock metric (and, to two decimals, the stock text report).

The script exits 1, printing no figure, when: a tool, a flow file or the RTL is missing; the
flow's make fails; any metric, report or report line is missing or unparsed; the two sources of
a figure disagree; the SDC in force at the final report lacks `set_timing_derate -early 0.95` or
`-late 1.05`; the final report step did not read both corners' Liberty; some used port has no
constrained path, late or early, at either corner; or check_setup reports anything. It sets no
time-out: the flow's own limits are counts (64 detailed-route iterations at most).

## Settings and their reasons (flow/config.mk)

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (enum types, functions, `always_ff`) |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast: sg13g2_stdcell_slow_1p08V_125C, _fast_1p32V_m40C | without CORNERS the stock flow repairs and reports one corner (the typical Liberty) |
| HOLD_SLACK_MARGIN / SETUP_SLACK_MARGIN | 0.05 ns | repair goes 50 ps beyond zero, so the extracted figures after routing keep a margin |
| CORE_UTILIZATION, CORE_ASPECT_RATIO | 30 %, 1 | a small square die: 380 um square, core 342 um (the stock power ring wants 100 um of core or more) |
| PLACE_DENSITY | 0.60 | |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT / _DETAIL_PLACEMENT | 4 / 4, with CORE_UTILIZATION 30 | halves detailed routing's CPU time (failure 4 below) |
| CTS_CLUSTER_SIZE / CTS_BUF_DISTANCE | 8 / 100 um | the Liberty's fan-out limit of 8 binds the clock tree too |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks on the cells' grid, 0.48 um in x and 0.42 um in y, Metal1 to Metal5 (the technology LEF's pitches); the platform's file swaps them |
| FASTROUTE_TCL | flow/fastroute.tcl | 30 % of each routing layer's capacity held back in global routing (platform: 5 %), as sign-off's notes advise; not compared with the platform's 5 % here |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells: they break rule M1.b |
| OR_SEED | 1 | the flow's only seed (detailed routing) |
| DETAILED_ROUTE_END_ITERATION | 64 | the limit, by count |
| NUM_CORES | 2 (run.py) | CI may have two cores; the machine is shared |
| POST_FINAL_REPORT_TCL | flow/corner_report.tcl | each corner named (above) |

Kept as the platform sets them: routing layers Metal2 to Metal5, the power grid (pdn.tcl), the
clock tree's buffer list, the stock repair of timing after the tree (SKIP_CTS_REPAIR_TIMING = 0).
USE_FILL (metal density fill) is off, as the flow's default: no GDS is made here.

The Yosys notes on this machine: TMPDIR must be short for ABC, and TERM not dumb. run.py makes
its own TMPDIR under /tmp (about 16 characters), sets TERM=xterm if TERM is unset or dumb, and
removes a parent make's MAKEFLAGS before starting the flow's make.

## Constraints (flow/constraint.sdc)

Times in ns, capacitance in pF. Budgets count from the clock edge at the block's clk port, which
is the converter's CLK pin, as the plan states them; the clock tree's own latency (about 0.25 ns
at fast, 0.5 ns at slow) is then timed, not assumed away.

| constraint | value | source |
|---|---|---|
| clk | 5.0 ns | the converter's CLK, 200 MS/s |
| therm[6:0] input delay | -max 2.6, -min 0.15 | plan's budget: settled 2.6 ns after CLK rises, still for 0.15 ns after it (fast) |
| stair[7:0], start input delay | -max 1.0, -min 0.1 | **assumption**: the tester's timing |
| rst_n input delay | -max 1.0, -min 0.1 | **assumption**, as the tester's; asserts asynchronously, and its release is timed (recovery and removal), not false-pathed |
| trim[27:0], busy, done output delay | -max 1.0, -min 0.0 | **assumption**: 1.0 ns before the next edge for setup; for hold the receiver needs the data held to the edge (-min 0; a -min of 1.0 would allow a change 1 ns before the edge) |
| input drive | sg13g2_buf_4 | **assumption**: each input behind a kit buffer |
| output load | 10 fF | **assumption**: short wires to the static trim pins and the tester's pad buffer |
| derate | `set_timing_derate -late 1.05`, `-early 0.95` | 5 % on every cell and net delay, data and clock: the flow repairs and reports with it |

No clock uncertainty is set (none was asked); the 5 % derate is the only margin on the clock.

Only stair[7:5] matters to the search (the ideal steps are multiples of 32), so synthesis removes
stair[4:0]'s logic and those five ports drive nothing; the script lists them and exempts them
from the coverage check.

## Results

On rtl/trim_search.sv as committed on 2026-12-22, with the kept settings (4 and 4 sites of padding,
30 % utilization; `python3 flow/run.py build/flowpad4`, ended 21:17 UTC):

| | slow | fast |
|---|---|---|
| setup slack (ns) | 0.805 | 2.239 |
| hold slack (ns) | 0.188 | 0.108 |
| from THERM: setup / hold (ns) | 1.966 / 0.255 | 2.239 / 0.174 |

route_violations 0; 2637 cells (279 flip-flops), cell area 38 950 um2 in a 117 250 um2 core; no
slew, capacitance or fan-out violation; 3.32 CPU-minutes, 2.1 minutes of wall. The earlier runs
with 2 and 2 sites at 35 % (below) gave setup 0.795 / hold 0.122 ns and 2561 cells. There the worst
setup path (slow) ran from the slot counter (slot[4]) through the "slot == DECIDE" decode and the
next trial code to a code register (cmp[0].code[2]): 12 gates, 3.6 ns after a clock tree of
0.5 ns; the worst hold (fast), 0.12 ns, was met by the staircase index's shift (stair_q[6] to
stair_d[6]) and start into busy's flip-flop. The hold buffers on THERM (sg13g2_dlygate4sd3_1) come
from the 0.15 ns budget against a clock tree of about 0.24 ns at fast.

Run time, `/usr/bin/time -v python3 flow/run.py`, NUM_CORES=2, on an 8-core machine shared with
other work: the same figures every run, in 3.8 to 5.5 CPU-minutes (user plus system) and 2.4 to
3.5 minutes of wall, the spread following the machine's load (last run: 4.85 CPU-minutes, 3.0
minutes of wall, 0.8 GB peak). Detailed routing is about 60 % of it, global routing 0.3
CPU-minutes, the flow's per-step overhead (its Python and make) about 0.5. Through `signoff sim`
and `signoff run --only spec` (a trial configuration with the three flow rows alone): 4.6 and 4.4
CPU-minutes, all three rows met.

## Design failures met

1. **Per-corner slack not in the stock reports.** 6_finish.rpt and the metrics give the worst
   over both corners only; report_checks lines name the corner of one path each. Fix: the hook
   `corner_report.tcl` writes each corner's `worst_slack` in the same OpenROAD run.
2. **OpenROAD 26Q2 API.** The hook's first form called `sta::corners`, which this OpenSTA no
   longer has (its corners are scenes); then its metric names came out as
   `finish__finish__timing__...`, since `utl::metric_float` adds the step's prefix; then the
   THERM slack printed 0.0000 at every corner, since a path end's `slack` is in seconds. The script
   failed on the first two (missing metric); the third was seen by reading the numbers. Fix:
   `sta::scenes`, names without the prefix, `sta::time_sta_ui` on the path end's slack.
3. **An output without an output delay is no endpoint.** Trying the coverage check, an output
   with its delay removed was reported by neither `check_setup -verbose` nor
   `-unconstrained_endpoints`: OpenSTA does not time it at all. Fix: the hook asks each port for a
   constrained path, late and early, at each corner; a port with none fails the script (seen to
   fail on that trial). Ports that drive no pin (stair[4:0]) are listed apart.
4. **CPU time over the 5-minute budget.** First run on the real RTL: 6.75 CPU-minutes (35 %
   utilization, no padding), 4.6 of them in detailed routing. Cause: the router's first three
   iterations route every net whatever the violation count (about 70 CPU-s each here), and 785
   violations after the first one, mostly Metal2 spacing and shorts at pin-access vias of abutting
   cells. Tried (each a whole flow, NUM_CORES=2): 55 % utilization 7.9 min (worse); top routing
   layer Metal4 6.9 min (no gain); padding 1 site detailed only 4.8; 1 and 1 4.4; **2 and 2
   3.8**; 3 and 3 4.3; 2 and 2 at 28 % utilization 4.1. With 2 and 2, three runs side by side: global
   routing's adjustment 0.5 and PLACE_DENSITY 0.45 each came within 10 % of the kept settings,
   inside the spread that the machine's load gives, so neither was taken. Fix: 2 sites of padding in global and
   detailed placement (pin access 36 -> 10 CPU-s, each full iteration about 40 CPU-s). The margin
   is thin on a loaded or slower machine (above). Then, after those runs: 4 and
   4 sites at 30 % utilization, one run on a quieter machine (ended 21:17 UTC): 3.32 CPU-minutes, 90
   CPU-s of detailed routing, 0 violations, setup 0.805 / hold 0.108 ns; kept. It was not run
   side by side with 2 and 2, so the gain over that setting's quiet 3.8 is not separated from the
   machine's load.
5. **Stand-in first.** Before rtl/trim_search.sv landed, the flow was brought up on a stand-in
   with the same ports (not kept): 1490 generic cells, 204 flip-flops; 8.7 CPU-minutes at the
   first settings, 400 CPU-s of it in detailed routing, which ended on one Metal3 spacing fault
   between clk and VDD at the die's edge that took 24 more iterations. The real RTL (2634 cells
   after synthesis, 279 flip-flops) did not show it.

## Not done

- No GDS is streamed and no DRC or LVS runs on the result (the flow's `make lvs` fails as
  installed on this machine); route_violations is the detailed router's own check.
- No equivalence check between the RTL and the routed netlist, and no gate-level simulation.
- The run has no time limit of its own; only the flow's iteration limit. signoff's `minutes`
  bounds it.
