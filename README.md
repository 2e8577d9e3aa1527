# Argel

Argel is a trimmed, reference-less 3-bit flash ADC hard macro for the motor-control and
current-sense peripheral of a microcontroller: 200 MS/s, full scale 0.4 V peak-to-peak
differential at a 0.8 V common mode (one LSB is 50 mV), on IHP SG13G2 at 1.2 V. It has no
resistor ladder and no reference buffer: each of its seven thresholds is built into a StrongARM
comparator by an unequal input pair, and trimmed by a switched bank of MOS source resistors under
each input device. A 4-bit two's-complement code per comparator (pins, from the fuses) moves its
threshold in steps of 7 to 14 mV over the corners; a positive code lowers the threshold. The
converter draws no static current.

```
            VINP ──┬────────┬──── ··· ────┐   100 Ω per side in every bench; 2 pF MIM a side
            VINN ──┼──┬─────┼──┬── ··· ───┼──┐
                   │  │     │  │          │  │
   TRIM0[3:0] ─► cmp_m150  cmp_m100  ···  cmp_p150 ◄─ TRIM6[3:0]   StrongARM + 2 trim banks
                   │DP/DN   │            │                          (built-in threshold)
 CLK ─► clkdrv ─CKI┴────────┴──── ··· ───┘
                 sr_latch ×7 ──► THERM[6:0] (pins, to the trim search)
                        └──► ones7 (Wallace tree: 4 full_adder of kit gates) ──► CODE[2:0]
```

Thresholds t_k = (k − 3)·50 mV of VINP − VINN, k = 0..6; THERM_k = 1 when VINP − VINN > t_k;
CODE = the number of ones in THERM. Trim: t(C) = t_bal − δ·C − δ/2, C = −8..+7.

All seven comparators are drawn, by one script from each one's own device table
(`layout/comparator.py`, KLayout with the kit's PCells), and every bench simulates their
extractions: Magic's, as `signoff` runs it, with the parallel fingers of each drawn MOS written as
one device of m copies (`make extracted`, `layout/merge_fingers.py`: the same circuit in half the
devices; doc/notes/layout.md, failure 5). The SR latches, the clock driver and the encoder are
simulated from their hand-written netlists, with estimated wire loads on every net that crosses a
block (design review E3).

## Sign-off

`signoff` is a tool this project needs: it runs every bench at every corner, holds each figure to
the locked limits (`signoff/argel.limits.toml`, an equal copy of the specification's) and to the
project's own rows, checks each drawn comparator (DRC, LVS, extraction, one row on it alone) and
plants the faults of `tests/faults/` in copies of the project. Its last line decides: only
`SIGNOFF PASS` is signed off (`SIGNOFF OPEN` would mean that everything that failed is on
`signoff/pending`).

## Results

**Run M3** is `.ci/run` (the tests, `make extracted`, then `signoff run` on every configuration
in `signoff/`) from a fresh clone of commit a4c8fa2 with an empty HOME, a read-only copy of
`shared/` beside it, on this machine (8 cores), started 2026-12-23 02:36 UTC: exit 0; `361
passed`; **`SIGNOFF PASS argel`** (spec 28 of 28 items, faults 3 of 3, lock 2 of 2) and `SIGNOFF
PASS` on each of `cmp_m150`, `cmp_m100`, `cmp_m50`, `cmp_z0`, `cmp_p50`, `cmp_p100` and
`cmp_p150` (DRC 0, LVS match, their rows); 10 min 23 s wall, **57.9 CPU-minutes** (3406.0 s
user, 68.2 s system, `/usr/bin/time -v`). ngspice 45 with the kit's PSP models, Icarus Verilog
13, Yosys 0.69, OpenROAD 26Q2. `signoff/pending` lists three open items of the project's own,
none a locked row: crossing_step_max and crossing_ss_fast_passives (rows missed at corner
crossings, outside CI) and supply_table ("Plan budgets missed or tight", below).

"Extracted" means all seven comparators from their layouts and the rest from netlists;
"schematic" means every block from its netlist (`signoff sim signoff/argel.toml flash|mismatch
--corner C --schematic` on commit a4c8fa2, 03:00 to 03:11 UTC; the drawn cells' netlists carry
no wire loads, so these runs have none on the comparators' nodes, and the pairs, centred on the
extractions, sit about 10 mV off there: the schematic's trim reach at slow, 13.3 mV, misses the
row that the extraction meets); "model" means the real-number SystemVerilog model with the
parameters of the same run's block runs.

| row (limit) | run M3, tt / slow / fast | source | schematic |
|---|---|---|---|
| convert_tt, convert_corners: missing codes + backward steps = 0 (search's codes loaded) | 0 / 0 / 0 | extracted | 0 / 0 / 0 |
| trimmed_transitions: <= 12.5 mV (bound, reading included; search's codes) | 5.47 / 3.91 / 7.03 mV | extracted | 7.03 / 3.91 / 5.47 mV |
| enob_after_trim: >= 2.7 bits (19 MHz sine, -0.5 dBFS, 4096 coherent conversions) | 3.006 / 3.007 / 2.986 bits | model | 2.998 / 3.000 / 2.984 bits |
| trim_settle: <= 4096 conversions | 1037 / 1037 / 1037 | model | |
| model_agreement: <= 5 mV (model against the ramp's transitions; bound) | 3.46 / 2.37 / 3.18 mV | model vs extracted | 2.93 / 1.37 / 1.96 mV |
| untrimmed_outer_mismatch: -54 .. +46 mV, 40 samples a temperature (slow) | -42.75 .. -14.75 mV (-40 C), -4.75 .. +28.25 mV (105 C) | extracted | -43.25 .. -21.75, -4.75 .. +23.75 mV |
| outer_offset_sigma (own): <= 8 mV, same samples | 6.45 mV (-40 C), 7.57 mV (105 C); means -26.95 and +13.76 mV | extracted | 5.52, 6.59 mV |
| outer_window_3sigma (own): mean -/+ 3 sigma inside -54 .. +46 mV | -46.31 .. -7.59 mV (-40 C), -8.93 .. +36.46 mV (105 C) | extracted | |
| resolve_time: <= 2.0 ns (slow) | 1.443 ns (rise 1.443, fall 1.410) | extracted | |
| power: <= 1.1 mW (tt), all ten THERM and CODE pins toggling | 0.423 mW (10 pins toggled); clock stopped low 0.70 uA, high 0.17 uA | extracted | |
| drift_105c (stretch): <= 25 mV (tt) | 24.875 mV, met | extracted, block runs | |
| search_bench: 0 failures | 0 (9 case runs) | RTL on the model | |
| search_reset: 0 unknown outputs | 0 | RTL in Icarus | |
| flow_routed: 0 violations | 0 | OpenROAD flow | |
| flow_setup, flow_hold: >= 0 ns (slow and fast, 5 % derate) | +0.805 ns (slow), +0.108 ns (fast) | OpenROAD flow | |
| trim_monotonic (own): = 0 | 0 / 0 / 0 | extracted, block runs | 0 / 0 / 0 |
| trim_range_up (own): >= 54 mV, least of seven | 80.5 / 61.0 / 86.0 mV | extracted, block runs | 85.0 / 61.5 / 89.0 mV |
| trim_range_down (own): >= 46 mV, least of seven | 69.1 / 53.4 / 73.4 mV | extracted, block runs | 71.1 / 53.4 / 74.4 mV |
| trim_step_max (own): <= 16 mV | 13.1 / 10.4 / 14.1 mV | extracted, block runs | 14.1 / 11.1 / 14.4 mV |
| trim_step_min (own): >= 3 mV | 8.9 / 6.6 / 9.6 mV | extracted, block runs | 9.1 / 6.4 / 9.4 mV |
| trim_carry (own): <= 30 % | 7.8 / 10.2 / 4.9 % | extracted, block runs | 7.6 / 12.7 / 4.3 % |
| block_agreement (own): <= 2.5 mV | 1.25 / 1.13 / 1.63 mV | extracted | 0.88 / 1.25 / 1.25 mV |
| trim_reach (own): >= 25 mV, all seven | 63.6 / 32.3 / 26.4 mV | extracted, block runs | 67.0 / **13.3** / 35.8 mV (slow missed) |
| encoder_codes, latch_hold (own): = 0 | 0 / 0 / 0 each | transistors (kit cells) | |
| clock_lag (own): <= 150 ps | 83.5 / 127.9 / 62.5 ps | transistors | |
| latch_undecided (own): = 0 outputs (slow) | 0 (threshold 124.69 mV; +-0.1 uV decided at 2.20 and 2.02 ns) | extracted | |
| decide (each comparator alone): <= 1.6 ns | 0.69 to 0.73 / 1.14 to 1.20 / 0.56 to 0.60 ns over the seven | extracted | |
| trim_line_dip (cmp_p150 alone): <= 20 mV | 13.5 / 11.2 / 15.1 mV | extracted | |

Margins (run M3, worst corner): trimmed_transitions 5.5 mV (fast); enob_after_trim 0.29 bits
(fast); model_agreement 1.54 mV (tt); trim_settle 3059 conversions; untrimmed_outer_mismatch
11.25 mV at -40 C and 17.75 mV at 105 C; outer_offset_sigma 0.43 mV (105 C); outer_window_3sigma
7.7 mV (-40 C); resolve_time 0.56 ns; power 0.68 mW; drift_105c 0.125 mV; flow setup 0.81 ns
and hold 0.11 ns; trim_range_up 7.0 mV and trim_range_down 7.4 mV (slow); trim_step_max 1.9 mV
(fast); trim_step_min 3.6 mV; trim_carry 20 points; block_agreement 0.87 mV (fast); trim_reach
1.4 mV (fast, cmp_m150); clock_lag 22 ps; decide 0.40 ns (cmp_z0, slow); trim_line_dip 4.9 mV.

The four planted faults, each caught in run M3 (signoff's faults check, 3 of 3 in `argel` and 1
of 1 in `cmp_p150`); the comparators are drawn, so a circuit fault is planted in the layout
script and the netlist alike (LVS matches, and the extraction carries it):
- `tests/faults/cmp_m150_bank_gate.patch` (circuit: cmp_m150's weight-8 N unit on the P bank's
  line): its own test `make reach CORNER=fast` misses reach_margin (-1.1 mV against 26.4 clean;
  the patched copy's reach at fast, 00:45 UTC);
- `tests/faults/cmp_p100_bank_weight.patch` (circuit, moves a figure of the model: cmp_p100's
  weight-1 P unit on the weight-8 line): `make model-step` reads cmp_p100's curve through a
  partial model, smallest step 2.6 mV and largest 21.65 mV against 10.15 and 12.85 mV clean (runs
  of 00:49 UTC, patched copy and working tree);
- `tests/faults/trim_search_rounding_signed.patch` (logic: the rounding truncates; search_bench 9
  failures);
- `tests/faults/layout_unit_gate_via.patch` (layout: the weight-0 units' gate vias, LVS).

### The comparators drawn

![cmp_p150, the outer comparator](doc/plots/cmp_p150_layout.png)
![cmp_m50, an inner comparator](doc/plots/cmp_m50_layout.png)

cmp_p150 (above) and cmp_m50 (below; its wide device on INP): 44.46 x 21.05 um (936 um2) each,
one floorplan for all seven, each from its own device table (doc/notes/layout.md). The latch's
cross pairs are 3/0.3 um in four fingers (design review E2; 1.5/0.2 um in the first cut, whose
offset sigma was 10.4 and 12.1 mV). Each comparator's wide device was sized on its extraction so
that its code 0 sits at the centre of the untrimmed window at slow, the midpoint of its -40 and
105 C thresholds at ideal - 4 mV; the two outer ones sit off it toward their ideal at fast, for
reach (`make centre`, 01:06 UTC, benches/centre.py; doc/notes/comparator.md, failure 18):

| | cmp_m150 | cmp_m100 | cmp_m50 | cmp_z0 | cmp_p50 | cmp_p100 | cmp_p150 |
|---|---|---|---|---|---|---|---|
| wide device (um, 4 fingers) / dummy | 4.80 / 2.80 | 3.56 / 1.56 | 2.58 / 0.60 | INN 2.38 / none | 2.92 / 0.92 | 4.04 / 2.04 | 5.52 / 3.52 |
| code 0 at -40 C / 105 C, from ideal (mV) | +20.1 / -20.9 | +10.6 / -19.9 | +5.1 / -13.6 | -7.9 / -1.1 | -12.1 / +5.9 | -18.1 / +11.6 | -26.9 / +13.9 |
| midpoint (target) | -0.4 (0) | -4.6 (-4) | -4.3 (-4) | -4.5 (-4) | -3.1 (-4) | -3.3 (-4) | -6.5 (-6) |
| decide at tt / slow / fast (ns, run M3) | 0.695 / 1.149 / 0.562 | 0.718 / 1.158 / 0.583 | 0.722 / 1.182 / 0.599 | 0.725 / 1.203 / 0.597 | 0.714 / 1.181 / 0.586 | 0.693 / 1.164 / 0.572 | 0.698 / 1.144 / 0.562 |

The narrow device is 2 um in two fingers in every comparator. The mirror pairs need unequal wide
devices (cmp_m150 4.80 um against cmp_p150's 5.52): the drawn cells carry a systematic offset of
about -7 mV, from the asymmetries of the latch's output lines in the extraction, which the
re-centring absorbs and no layout change has removed yet (doc/notes/layout.md, "Not done yet").

### The model and the trim search

The model (`model/argel_model.sv`, doc/notes/model.md) decides `vin(t + ta_k) > th_k[C_k]` at each
rising CLK edge and moves THERM_k after its decision delay; CODE counts the ones. `flash` writes
its parameters from its own block runs at each corner, then (benches/modelsim.py, Icarus): the
trim search (`rtl/trim_search.sv`, doc/notes/trim_search.md) on the model over the 256-step
staircase; the model's transitions at the search's codes on a 0.05 mV staircase; the model's
19 MHz sine. Run M3:

| corner | search's codes, cmp_m150 .. cmp_p150 | conversions | model against the ramp (bound) | model against the closed-loop searches (bound) | ENOB |
|---|---|---|---|---|---|
| tt | -2 -2 -2 0 +1 +1 +1 | 1037 | 3.46 mV | 1.30 mV | 3.006 bits |
| slow | +3 +1 +1 -1 -2 -2 -4 | 1037 | 2.37 mV | 1.15 mV | 3.007 bits |
| fast | -6 -5 -4 +1 +2 +4 +5 | 1037 | 3.18 mV | 1.68 mV | 2.986 bits |

The ramp reads a transition to a staircase step (+-0.78 mV, in the bound) at reltol 1e-3 at slow
and 2e-3 at tt and fast (doc/notes/comparator.md, failure 19); the closed-loop searches of the
whole circuit run at 1e-3 to 0.125 mV. The search's codes are the codes nearest the ideal on the
block curves but for cmp_m50 at fast (-4 where -3 is nearest), within the search's rule (half
the local step plus half a staircase step). The ideal 3-bit quantiser gives 3.02 bits on this
test (tests/test_meas_enob.py). Walden figure of merit at tt: 0.423 mW / (2^3.006 x 200 MS/s) =
264 fJ per conversion step.

The logic bench (`benches/logic.py`, run M3): 9 case runs on made-up curves of tests/cases/search
(local steps 5, 11 and 15 mV, uneven steps, offsets where truncation or a fixed bias picks the
farther code, both ends of the range, staircases starting at steps 0, 60, 91, 137, 200 and 255),
0 failures; reset test 0 unknown outputs. Through the kit's OpenROAD flow (`flow/run.py`,
doc/notes/flow.md; run M3): 0 routing violations, setup slack +0.805 ns (slow) and hold slack
+0.108 ns (fast) at 200 MHz with a 5 % derate.

### Timing (run M3)

Over the seven comparators at code 0 (flash's block runs): decision delay (CLK pin 50 % to THERM
50 %, 20 mV past) at most 0.702 / 1.095 / 0.562 ns at tt / slow / fast; aperture +32 to +45,
+80 to +115 and +14 to +24 ps after the CLK pin's edge. From the ramp, at each THERM and CODE pin
(a kit inverter and 10 fF each): latest settling after a rising CLK edge 1.626 / 2.788 /
1.166 ns (CODE0), leaving 2.21 ns before the capture edge at slow; earliest change 0.666 / 1.130
/ 0.544 ns (the consumer's hold).

### The outer comparator untrimmed, and trimmed on mismatched dies

`mismatch` (benches/mismatch.sp) at slow, code 0, 40 fixed-seed samples at each temperature (run
M3, extracted): mean -26.95 mV and sigma 6.45 mV at -40 C, mean +13.76 mV and sigma 7.57 mV at
105 C, threshold less +150 mV (the first cut: 10.4 and 12.1 mV; rows above). The swing of the
means over temperature, 40.7 mV, is over the plan's 30 mV (design review R7).

`make trim-mismatch` (outside CI; signoff/trim_mismatch/argel_trim_mismatch.toml): 40
fixed-seed mismatched dies of the extracted `cmp_p150` at slow and 40 at fast, each searched at
all 16 codes with its timing figures in its own block run and trimmed by the trim search on that
die's own partial model. Run of 2026-12-23 00:37 to 00:43 UTC on commit b3e631d (cmp_p150 at its
final sizes, cmp_m150's sibling replica at 4.74 um for its final 4.80; 45.5 CPU-minutes for both
corners):

| corner | untrimmed error (code 0) | codes picked | trimmed error: range | mean, sigma | dies within 2 / 4 / 6 mV |
|---|---|---|---|---|---|
| slow (ss 1.08 V -40 C) | -42.9 .. -15.6 mV (sigma 6.4) | -6 .. -2 | -3.25 .. +4.50 mV | -0.07, 2.11 mV | 25 / 38 / 40 of 40 |
| fast (ff 1.32 V 105 C) | +35.9 .. +66.1 mV (sigma 7.1) | +3 .. +6 | -5.25 .. +6.50 mV | +0.89, 3.22 mV | 15 / 31 / 37 of 40 |

The worst of the 80 dies is 6.50 mV from ideal after trim (fast), within a quarter LSB (12.5 mV)
on every die; these are block-run thresholds, so the whole circuit adds up to its distance from
the block runs (row block_agreement, at most 1.63 mV in run M3).

## Corner crossings (outside CI)

`make crossings` (signoff/crossings/argel_crossings.toml) runs each block's shortest bench and
`flash` once at each crossing the ranges allow beyond the three corners. At the final sizes
(commit a4c8fa2, 2026-12-23 02:53 to 03:00 UTC, 22.9 CPU-minutes) the two crossings that set the
trim bank's limits were run again with reach and flash; the third crossing and the blocks' own
benches are from the run of 00:43 to 00:53 UTC (commit b3e631d, the same circuit but cmp_m150's
wide device, 4.74 for 4.80 um, and the ramp at reltol 2e-3).

| crossing | flash: code faults, worst transition, steps, least range up / down, reach | model: ENOB, model_error (ramp; closed-loop) | block_agreement | other benches (00:43 run) | rows missed |
|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, fast passives (bcs) | 0; 5.47 mV; 5.6 to 9.1 mV; +53.0 / -45.9 mV; 26.5 mV | 3.010 bits; 3.99 / 2.78 mV | 2.75 mV | power 0.324 mW, 10 pins; encoder 0 errors; latch 0 hold errors; CKI lag 126.1 ps | trim_range_up (53.0 of 54), trim_range_down (45.9 of 46), block_agreement (2.75 of 2.5) |
| ff, 1.08 V, 105 C, bcs (00:43 run) | 0; 3.91 mV; 8.4 to 13.9 mV; +84.0 / -73.9 mV; reach bench 40.6 mV | 3.006 bits; 3.56 / 1.40 mV | 1.38 mV | power 0.377 mW; 0; 0; 85.3 ps | none |
| ff, 1.32 V, 105 C, slow passives (wcs) | 0; 3.91 mV; 11.1 to 16.6 mV; +100.0 / -84.4 mV; 42.6 mV | 3.018 bits; 2.81 / 1.40 mV | 1.38 mV | (not run again) | trim_step_max (16.6 of 16) |

The misses stay listed in `signoff/pending` (crossing_step_max, crossing_ss_fast_passives), each
with its attempts: with fast (low-resistance) poly the bank's steps at ss -40 C are smallest and
cmp_m150's range falls just short, with slow poly at ff 105 C the largest step is 0.6 mV over;
the bank's mix of MOS and poly base trades the one against the other. The first cut missed only
the step (17.9 mV); its larger latch and re-centred pairs moved the ranges below the mark.

## Plan budgets missed or tight

These are the design plan's budgets (targets with margin) and the project's own marks, not the
specification's limits; each stands here with its figure and run.

- A code fused at 1.2 V and 27 C lies up to 32.9 mV from ideal at 1.32 V and 105 C (design review
  D5; `make supply-table`, 03:10 UTC, datasheet "A fused code over supply and temperature"): a
  gain of the whole threshold set (+22 % there), not an offset. Not reduced (on `signoff/pending`, supply_table);
  the background trim of the next issue addresses it.
- Untrimmed means 40.7 mV apart between -40 and 105 C for cmp_p150 (budget 30 mV, finding R7; run
  M3), so its nominal thresholds lie at -6.6 +- 20.4 mV where the plan asked -4 +- 15 mV.
- Rows missed at the corner crossings (above; on `signoff/pending`).
- Tight in run M3: model_agreement by 1.5 mV (tt), outer_offset_sigma by 0.43 mV (105 C),
  drift_105c by 0.125 mV, trim_reach by 1.4 mV (fast), trim_step_max by 1.9 mV (fast).
- CODE settles 2.79 ns after CLK at slow (plan: 2.6 ns), 2.2 ns before the capture edge.
- The SR latch's reset path keeps 1.5 ps of its 150 ps budget at slow with the wire loads of E3
  (doc/notes/power-and-latch.md); it has 16 devices (plan: about 10).
- The whole of CI takes 57.9 CPU-minutes of the 60 allowed on this machine (run M3).

## Set up and run on a fresh machine

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with the
kit's OSDI models, KLayout's Python module in `$PYTHON_EXE` (default /opt/eda/bin/python3),
Icarus Verilog (iverilog, vvp: the model and the trim search), Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), `signoff`, and Python 3 with its
`venv` module. Two commands, from the clone:

    make ramp     # the whole circuit converts the 256-step ramp at tt, and prints the codes
    make test     # what CI runs: the tests, the extractions, `signoff run` on every configuration

Either makes the virtual environment build/venv with the Python packages of requirements.txt
(numpy, pytest) when it is missing (`make venv`; remove build/venv after changing
requirements.txt) and puts it first on PATH for everything it starts; then it draws and extracts
the seven comparators (`make extracted`). `make ramp` says what it runs before `signoff sim`,
which prints nothing until the bench ends (about 3 minutes of wall on 8 cores), and ends with
the codes (and names any row without a value); it fails on anything else. `.ci/run` checks the
tools and runs `make venv` and `make test`. The Makefile takes PDK_ROOT and PYTHON_EXE with the
same defaults; a missing kit stops it with one line.

Other targets: `make bench BENCH=unfinished CORNER=slow` runs one bench at one corner and prints
all its figures; `make layout` writes build/gds/cmp_*.gds; `make extracted` the extractions
(build/extracted/, Magic's), the benches' netlists (build/merged/: parallel fingers merged, wiring
on the capacitance corner) and the matched lines' wiring balance; `make logic` the trim search's
bench on the model and its reset test; `make flow` the trim search through OpenROAD; `make
model-step` cmp_p100's curve through a partial model (the model fault's own test); `make reach
CORNER=fast` every comparator's reach from short block runs (the cmp_m150 fault's own test);
`make benches` rewrites benches/siblings_p150.inc and siblings_p50.inc (generated from the
comparators' netlists by `benches/argelsim.py siblings`). Outside CI (not run by it): `make
centre` (each comparator's code 0 in the untrimmed window), `make trim-mismatch` (the seven
comparators on 80 mismatched dies, about 270 CPU-minutes; TRIM_JOBS and TRIM_WORKERS set how
many ngspice processes run at once), `make crossings`, `make supply-table`, `make noise` and
`make resolve-od` (the datasheet's noise estimate and resolve time against overdrive).

A bench corner runs at most a quarter of the cores' ngspice processes at once (ARGEL_WORKERS
overrides it), and `make signoff` runs signoff with `-j` set so that the run holds no more
ngspice processes than cores (Makefile, SIGNOFF_JOBS).

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file, each hand-written with its sizing reasons: the seven comparators, `sr_latch`, `clkdrv`, `full_adder`, `ones7`, the macro `argel` |
| `layout/` | `comparator.py`: the seven comparators drawn from the kit's PCells, one device table each (GDS under build/, never committed); `merge_fingers.py`: an extraction's parallel fingers as one device of m copies |
| `benches/` | command benches on `argelsim.py` (which writes their decks) and `modelsim.py` (which runs the model in Icarus): `flash.py`, `reach.py`, `drift.py`, `centre.py`, `trim_mismatch.py`, `model_step.py`, `supply.py`, `logic.py` (with `logic_reset.sv`); plain decks: `mismatch.sp`, `resolve.sp`, `undecided.sp` (on `outer_block.inc`), `power.sp`, `trim_dip.sp`, `cmp_<cell>_tb.sp` (on `cmp_tb.inc`), `noise.sp`, `resolve_od.sp` and the block benches `*_tb.sp` |
| `model/` | `argel_model.sv`, the real-number model of the macro; `model_run.sv` and `search_run.sv`, its testers |
| `rtl/` | `trim_search.sv`, the trim search (synthesisable SystemVerilog) |
| `flow/` | the trim search through the kit's OpenROAD-flow-scripts: `run.py`, `config.mk`, `constraint.sdc`, Tcl hooks |
| `meas/` | the measurement code (threshold searches, trim curves, ramp decoding, timing, the model's files, ENOB, noise), tested in `tests/` |
| `signoff/` | `argel.limits.toml` (an equal copy of the locked limits), `argel.toml` (cells and their layouts, benches, the project's own rows, the faults), `cmp_<cell>.toml` (each drawn comparator: DRC, LVS, extraction, its row; cmp_p150's with the layout fault), `common/` (their corners; the extraction-only configuration), `pending`; `reach/`, `centre/`, `crossings/`, `trim_mismatch/`, `model_step/`, `supply/`, `noise/` and `resolve_od/` hold the configurations run outside CI |
| `tests/` | the measurement and bench tests; `cases/` the project's test inputs; `faults/` the planted faults (patches applied to a copy) |
| `doc/` | `design_review.rst` (findings and what covers them), `datasheet.md`, `notes/` (one note a block: sizes, figures, each design failure with its cause and fix), `plots/` (the datasheet's curves and their scripts, the layout pictures) |

## Run time

Run M3, the whole `.ci/run`: 10 min 23 s wall, 57.9 CPU-minutes, on this 8-core machine with
nothing else running. On a machine of 2 cores the same CPU would take about 30 minutes of wall,
and about twice that on a machine half as fast (not measured). The runs before it on this
session's design: run M (01:07 UTC, commit 0c66399) failed on a build race of two planted faults
(doc/notes/layout.md, failure 6) after 55.8 CPU-minutes; run M2 (01:40 UTC, commit 2acf00a)
passed in 61.6 CPU-minutes, over the budget; the reach bench then left CI (flash's block runs
give the same margin), the ramp went to four transients and the comparators' own benches to
reltol 3e-4 (doc/notes/comparator.md, failure 19). The first cut's runs J and L took 51.0 and
54.2 CPU-minutes.

Each bench alone, `signoff sim` (or the command) at one corner, on this machine with nothing
else running, commit a4c8fa2 (2026-12-23 03:11 to 03:24 UTC) unless a row names another run.
Benches run side by side in CI, where the same work takes more CPU than the sum of such runs.

| bench | what it runs | CPU | wall |
|---|---|---|---|
| flash, tt | 7 block runs (16 codes and the timing figures each, one transient a comparator, seven workers), the model (the trim search, a fine staircase, the sine: Icarus), the 256-step ramp as 4 transients of 65 conversions side by side (reltol 2e-3), then one transient of 43 conversions searching the seven transitions | 9.1 min | 3.0 min |
| flash, slow | the same, the ramp at reltol 1e-3 | 12.1 min | 3.8 min |
| mismatch, slow | 80 runs (40 samples at -40 C, 40 at 105 C), 9 conversions each | 5.4 min | 44 s |
| drift, tt | code walk at 27 C, then one search a comparator at 105 C (seven workers) | 1.7 min | 27 s |
| flow | the trim search through OpenROAD-flow-scripts, NUM_CORES=2 (run J; unchanged) | 3.3 min | 2.1 min |
| undecided, slow | a 20-probe search to 0.24 uV, then two cases at +-0.1 uV (reltol 1e-5, 5 ps) | 64 s | 64 s |
| power, tt | 12 conversions of the whole circuit, then the clock stopped low and high | 32 s | 33 s |
| resolve, slow | 10 probes, then 4 timed conversions (reltol 1e-4, 20 ps) | 15 s | 15 s |
| ones7_tb, sr_latch_tb, clkdrv_tb, tt | block benches | 17 s, 3.4 s, 2.6 s | 20, 3, 2 s |
| logic | 9 case runs of the search on the model and the reset test (Icarus) | 1.6 s | 1 s |
| `signoff run signoff/cmp_m100.toml` (each inner comparator alike) | DRC, LVS, extraction, its bench at three corners (code-0 search and decision time, reltol 3e-4) | 25 s | 6 s |
| `signoff run signoff/cmp_p150.toml` | the same, trim_dip at three corners, the layout fault | 43 s | 12 s |
| `make model-step` (the model fault's own test) | the extractions, one block run of cmp_p100 (16 codes and timing), 16 runs of the partial model | 43 s | 42 s |
| `make reach CORNER=fast` (the cmp_m150 fault's own test) | the extractions, 14 block runs of one code each | 78 s | 22 s |

Each bench's `minutes` is set to hold on 2 cores of a machine half as fast as this one, with the
other benches beside it: flash 60 minutes (about 9 to 12 CPU-minutes a corner here), drift 30,
flow 15, the other benches signoff's default of 30 (each under 6 CPU-minutes a run).
