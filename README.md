# Argel

Argel is a trimmed, reference-less 3-bit flash ADC hard macro for the motor-control and
current-sense peripheral of a microcontroller: 200 MS/s, full scale 0.4 V peak-to-peak
differential at a 0.8 V common mode (one LSB is 50 mV), on IHP SG13G2 at 1.2 V. It has no
resistor ladder and no reference buffer: each of its seven thresholds is built into a StrongARM
comparator by an unequal input pair, and trimmed by a switched bank of MOS source resistors under
each input device. A 4-bit two's-complement code per comparator (pins, from the fuses) moves its
threshold in steps of 7 to 15 mV over the corners; a positive code lowers the threshold. The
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

The outer comparator `cmp_p150` is drawn (layout/cmp_p150.py, KLayout with the kit's PCells) and
every bench simulates its extraction; the other blocks are simulated from their hand-written
netlists, which carry the drawn cell's wire loads.

## Results

**Run C** is `.ci/run` (the tests, `make layout`, then `signoff run` on `signoff/argel.toml` and
`signoff/cmp_p150.toml`) from a fresh clone of commit 2966f96 with an empty HOME, on this machine
(8 cores), started 2026-12-22 17:31 UTC: exit 0; `291 passed`; `SIGNOFF OPEN argel` (every failed
item is on `signoff/pending`: the model's, the logic's and the flow's rows) and `SIGNOFF PASS
cmp_p150`. The clone lay outside the workplace folder, so signoff's lock check had nothing to
compare there (N/A); in the working tree it passed. ngspice 45 with the kit's PSP models.

"Extracted" means `cmp_p150` from its layout (Magic's extraction, as signoff runs it) and the rest
from netlists; "schematic" means every block from its netlist (`signoff sim ... --schematic`, runs
of 16:30 UTC, with the block runs at the same reltol but the ramp then at reltol 1e-3 and a 100 ps
step and every predicted code in five probes).

| row (limit) | extracted (run C) | schematic | corners |
|---|---|---|---|
| convert_tt, convert_corners: missing codes + backward steps = 0 | 0, 0, 0 | 0 (tt) | tt, slow, fast |
| trimmed_transitions: <= 12.5 mV (bound, reading included) | 7.03, 5.47, 7.03 mV | 7.03 mV (tt) | tt, slow, fast |
| untrimmed_outer_mismatch: -54 .. +46 mV, 40 samples a temperature | -49.75 .. -0.25 mV (-40 C), -15.75 .. +40.25 mV (105 C) | -47.25 .. -14.75, -13.75 .. +21.75 mV | slow |
| resolve_time: <= 2.0 ns | 1.259 ns (rise 1.259, fall 1.191) | 1.079 ns | slow |
| power: <= 1.1 mW | 0.381 mW; clock stopped low 0.87 uA, high 0.17 uA | | tt |
| drift_105c (stretch): <= 25 mV | 26.1 mV, missed (on `signoff/pending`) | | tt |
| enob_after_trim, trim_settle, model_agreement | not built yet (model) | | |
| search_bench, search_reset, flow_routed, flow_setup, flow_hold | not built yet (RTL, flow) | | |
| trim_monotonic (own): = 0 | 0, 0, 0 | 0 | tt, slow, fast |
| trim_range_up (own): >= 54 mV, least of seven | 82.0, 62.0, 86.5 mV | 87.2 mV (tt) | tt, slow, fast |
| trim_range_down (own): >= 46 mV, least of seven | 75.1, 55.9, 79.4 mV | 78.5 mV (tt) | tt, slow, fast |
| trim_step_max (own): <= 16 mV | 14.4, 10.6, 15.4 mV | 14.1 mV (tt) | tt, slow, fast |
| trim_step_min (own): >= 3 mV | 9.6, 6.9, 9.9 mV | 9.9 mV (tt) | tt, slow, fast |
| trim_carry (own): <= 30 % | 4.6, 9.8, 4.9 % | 5.0 % (tt) | tt, slow, fast |
| block_agreement (own): <= 2.5 mV | 1.13, 0.75, 2.00 mV | | tt, slow, fast |
| trim_reach (own): >= 25 mV | 62.6, 39.4, 28.6 mV | | tt, slow, fast |
| encoder_codes (own): = 0 | 0, 0, 0 | | tt, slow, fast |
| latch_hold (own): = 0 | 0, 0, 0 | | tt, slow, fast |
| clock_lag (own): <= 150 ps | 83.5, 127.9, 62.5 ps | | tt, slow, fast |
| decide (cmp_p150 alone): <= 1.6 ns | 0.562, 0.992, 0.440 ns | | tt, slow, fast |
| trim_line_dip (cmp_p150 alone): <= 20 mV | 13.8, 11.4, 15.4 mV | | tt, slow, fast |

Margins (run C, worst corner): trimmed_transitions 5.5 mV; untrimmed_outer_mismatch 4.25 mV at
-40 C and 5.75 mV at 105 C; resolve_time 0.74 ns; power 0.72 mW; trim_range_up 8.0 mV and
trim_range_down 9.9 mV (slow); trim_step_max 0.6 mV (fast); trim_step_min 3.9 mV; trim_carry
20 points; block_agreement 0.5 mV (fast); trim_reach 3.6 mV (fast); clock_lag 22 ps; decide
0.61 ns; trim_line_dip 4.6 mV. cmp_p150's layout: DRC 0 violations, LVS match, planted layout
fault caught by LVS; planted circuit fault (tests/faults/cmp_m150_bank_gate.patch) caught by
trim_reach.

### Trim curves

Each comparator's threshold at all 16 codes, block runs of `flash` at tt (run C; cmp_p150
extracted). Every curve is monotonic at every corner; the largest step over the seven is 14.4,
10.6 and 15.4 mV at tt, slow and fast, the smallest 9.6, 6.9 and 9.9 mV. The block runs search
the first two codes to 0.25 mV and every later code to 0.5 mV.

![trim curves at tt](doc/plots/trim_curves_tt.png)

| code | cmp_m150 | cmp_m100 | cmp_m50 | cmp_z0 | cmp_p50 | cmp_p100 | cmp_p150 |
|---|---|---|---|---|---|---|---|
| -8 | -87.4 | -19.4 | 30.9 | 87.4 | 147.9 | 199.9 | 244.1 |
| -7 | -100.8 | -33.2 | 16.8 | 73.5 | 134.0 | 186.5 | 233.0 |
| -6 | -113.4 | -46.4 | 3.9 | 60.4 | 121.4 | 173.4 | 222.1 |
| -5 | -125.2 | -58.8 | -8.8 | 48.5 | 109.0 | 161.5 | 212.0 |
| -4 | -136.9 | -70.9 | -20.1 | 37.4 | 97.4 | 149.9 | 201.1 |
| -3 | -148.2 | -82.2 | -31.2 | 26.0 | 86.0 | 138.5 | 191.5 |
| -2 | -158.9 | -93.4 | -42.6 | 15.9 | 75.4 | 127.4 | 181.6 |
| -1 | -169.8 | -104.8 | -53.2 | 5.5 | 64.5 | 116.5 | 172.0 |
| +0 | -180.4 | -115.4 | -63.6 | -5.1 | 53.9 | 105.4 | 162.1 |
| +1 | -191.2 | -126.2 | -74.8 | -15.5 | 43.0 | 94.5 | 152.5 |
| +2 | -201.9 | -137.9 | -85.6 | -26.1 | 32.4 | 83.4 | 142.6 |
| +3 | -212.8 | -148.8 | -96.8 | -37.0 | 21.0 | 72.0 | 132.5 |
| +4 | -223.9 | -160.4 | -108.1 | -48.1 | 9.4 | 59.9 | 121.6 |
| +5 | -234.8 | -172.8 | -120.2 | -60.5 | -3.0 | 47.5 | 110.5 |
| +6 | -246.9 | -185.4 | -133.1 | -73.1 | -16.1 | 34.4 | 99.6 |
| +7 | -259.2 | -198.8 | -146.8 | -87.0 | -30.0 | 20.0 | 87.0 |

Threshold in mV of VINP - VINN (run C, tt). The outer comparator's curve on its schematic (same
bench, schematic run of 16:30 UTC, tt): 233.9, 221.8, 209.8, 198.4, 187.6, 177.3, 167.0, 157.1,
146.6, 136.5, 126.0, 115.1, 104.4, 92.8, 80.8, 67.9 mV for codes -8 to +7: the extraction sits
10 to 19 mV higher (its integration nodes' wiring), its steps within 1.3 mV of these and its range
157 mV against 166. The
slow corner's curves: `doc/plots/trim_curves_slow.png`; all three corners' tables are printed by
`flash` (`make bench BENCH=flash CORNER=slow`).

### Timing figures for the model (run C)

`flash` prints, for each comparator at code 0, the decision delay (CLK pin 50 % to THERM 50 %,
20 mV past the threshold) and the aperture (when, after the CLK pin's edge, a step of the input
no longer reaches the decision). Over the seven: decision delay 0.567 to 0.619 ns at tt, 0.878 to
0.931 ns at slow, 0.435 to 0.489 ns at fast; aperture +27 to +47 ps at tt, +89 to +114 ps at slow,
+14 to +23 ps at fast.

### Output timing at the pins (run C)

From the 256-step ramp, at each THERM and CODE pin (a kit inverter and 10 fF each): the latest
settling after a rising CLK edge is 2.362 ns at slow (CODE1), leaving 2.64 ns before the next
edge; 1.511 ns at tt and 1.034 ns at fast. The earliest change after a rising edge (the
consumer's hold) is 0.446 ns at fast (THERM0), 0.575 ns at tt and 0.921 ns at slow.

### The outer comparator untrimmed, and trimmed on mismatched dies

`mismatch` (a plain deck, benches/mismatch.sp) at slow, code 0, 40 fixed-seed samples at each
temperature (run C, extracted): mean -22.1 mV and sigma 10.4 mV at -40 C; mean +16.2 mV and sigma
12.1 mV at 105 C, threshold less +150 mV. On the schematic (16:30 UTC) sigma was 7.6 and 8.2 mV:
on the extraction the latch's mismatch takes 7.3 mV of it, the pair's 5.4 mV (each group's
mismatch alone, doc/notes/comparator.md, failure 13). The pair was re-centred on the extraction
so that both temperatures' extremes stand 4 to 6 mV inside the row.

`make trim-mismatch` (outside CI; signoff/trim_mismatch/argel_trim_mismatch.toml): 40 fixed-seed
mismatched dies of the extracted `cmp_p150` at slow and 40 at fast, each searched at all 16 codes
in its own block run and trimmed to the code nearest +150 mV. Runs of 2026-12-22, slow from 16:13
and fast from 16:24 UTC, on the benches of commit a9a4bc3 (block runs at reltol 1e-3, predicted
codes then in five probes), the fast run with the abort fix that commit bfb9b31 holds:

| corner | untrimmed error (code 0) | codes picked | trimmed error: range | mean, sigma | dies within 2 / 4 / 6 mV |
|---|---|---|---|---|---|
| slow (ss 1.08 V -40 C) | -49.9 .. -0.9 mV | -7 .. 0 | -2.75 .. +3.50 mV | +0.21, 1.86 mV | 27 / 40 / 40 of 40 |
| fast (ff 1.32 V 105 C) | +25.4 .. +71.1 mV | +2 .. +6 | -5.75 .. +6.13 mV | -0.93, 3.36 mV | 9 / 29 / 39 of 40 |

The worst of the 80 dies is 6.13 mV from ideal after trim (fast, sample 26), within a quarter LSB
(12.5 mV) on every die of the 80; these are block-run thresholds, so the whole circuit adds up to
its distance from the block runs (row block_agreement, at most 2.0 mV in run C). Three fast dies'
block runs hit a transient that stopped short and were run again with a 40 ps step.

### Block runs against the whole circuit (design review D2)

The stand-in trim search (and later the model) works from block runs of one comparator with its
SR latch, the real clock driver, kit inverters on its trim pins and one replica of each sibling's
front end with its wire loads. `flash` searches each of the seven transitions of the whole circuit
once more, closed-loop, at the chosen codes (0.125 mV): the block runs lie within 1.13, 0.75 and
2.00 mV of it at tt, slow and fast (row block_agreement, half the last step included). Read off
the staircase instead (+-0.78 mV, and the ramp's own looser numerics), the distance is 3.28, 2.28
and 3.09 mV (`block_ramp_error_mv`, printed).

## Corner crossings (outside CI)

`make crossings` (signoff/crossings/argel_crossings.toml) runs each block's shortest bench and
`flash` once at each crossing the ranges allow beyond the three corners, extracted `cmp_p150`,
2026-12-22 16:30 to 16:39 UTC, on the tree committed as bfb9b31 (the ramp then at reltol 1e-3 and
100 ps, and the block-to-whole distance read off the ramp, +-0.78 mV included):

| crossing | flash: code faults, worst transition, steps, least range up / down, block-to-ramp | reach | power | encoder, SR latch, clock driver | rows |
|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, fast passives (bcs) | 0; 3.91 mV; 6.25 to 9.13 mV; +55.0 / -49.0 mV; 2.22 mV | 34.4 mV | 0.291 mW | 0 code errors; hold errors 0; CKI lag 126.1 ps | all met |
| ff, 1.08 V, 105 C, bcs | 0; 7.03 mV; 10.1 to 14.4 mV; +85.3 / -77.3 mV; 1.47 mV | 47.1 mV | 0.324 mW | 0; 0; 85.3 ps | all met |
| ff, 1.32 V, 105 C, slow passives (wcs) | 0; 8.59 mV; 11.6 to 17.9 mV; +100.0 / -91.8 mV; 2.22 mV | 45.4 mV | 0.489 mW | 0; 0; 63.4 ps | trim_step_max missed: 17.875 mV (at most 16) |

The miss stays listed in `signoff/pending` (crossing_step_max): with slow (high-resistance) poly
the bank's step is largest; shrinking it costs the range at ss 1.08 V -40 C with fast passives,
where the least range up is 55.0 mV of the 54 asked. The ss crossing's range is the thinnest
margin of all.

## Layout of cmp_p150

![cmp_p150 layout](doc/plots/cmp_p150_layout.png)

41.34 x 21.05 um (870 um2), drawn by `layout/cmp_p150.py` from the kit's PCells (doc/notes/layout.md:
floorplan, interleaving, checks). In run C: DRC 0 violations (KLayout, the kit's decks), LVS
match, 145.3 fF of extracted wiring; decide 0.562 / 0.992 / 0.440 ns and trim line dip 13.8 / 11.4
/ 15.4 mV at tt / slow / fast (`signoff/cmp_p150.toml`).

## Plan budgets missed or tight

These are the design plan's budgets (targets with margin) and the project's own marks, not the
specification's limits; each stands here with its figure and run.

- Mismatch sigma of the outer comparator 10.4 mV at slow -40 C and 12.1 mV at 105 C, extracted
  (budget 8 mV, finding R6); the latch's 1.5/0.2 um devices are the largest share. The row holds
  by 4.25 mV (run C). A larger latch needs the layout's latch columns redrawn and the seven
  comparators re-centred.
- Untrimmed means 38 mV apart between -40 and 105 C (budget 30 mV, finding R7; run C).
- Trim step 17.9 mV at the crossing ff 1.32 V 105 C with slow passives (limit 16 at the corners).
- drift_105c (stretch) 26.1 mV at tt (limit 25; run B's earlier bank gave 15.1 mV).
- trim_step_max holds by 0.6 mV at fast and trim_reach by 3.6 mV at fast (run C).
- Encoder delay at slow 1045 ps (budget 600 ps; four xor levels of kit cells); CODE still settles
  2.6 ns before the capture edge (run C).
- The SR latch has 16 devices (plan: about 10) to meet its 150 ps (doc/notes/sr_latch-clkdrv.md).

## Set up and run on a fresh machine

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), ngspice 45 with
the kit's OSDI models, KLayout's Python module in `$PYTHON_EXE` (default /opt/eda/bin/python3),
and `signoff`, the project's sign-off command. `signoff` is a tool the project needs: it runs
every bench at every corner and holds each figure to the locked limits. Its last line decides:
only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`).

    python3 -m pip install -r requirements.txt     # set up (numpy, pytest)
    make ramp     # draws cmp_p150, then the whole circuit converts the 256-step ramp at tt and prints its codes
    make test     # the tests, the layout, then `signoff run` on every configuration in signoff/, then the pending list

`make ramp` ends with the codes and the rows that have no value yet (on `signoff/pending`); it
fails on anything else. `make bench BENCH=resolve CORNER=slow` runs one bench at one corner and
prints all its figures; `make layout` writes build/gds/cmp_p150.gds; `make benches` rewrites
benches/siblings_p150.inc (generated, from the comparators' netlists, by `benches/argelsim.py
siblings 6`); `make trim-mismatch` and `make crossings` run outside CI (not timed; each runs
dozens of block runs, crossings also three flash runs). CI runs `.ci/run`, which installs what it uses and runs `make test`.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file, each hand-written with its sizing reasons: the seven comparators, `sr_latch`, `clkdrv`, `full_adder`, `ones7`, the macro `argel` |
| `layout/` | `cmp_p150.py`: the outer comparator drawn from the kit's PCells (GDS under build/, never committed) |
| `benches/` | command benches on `argelsim.py` (which writes their decks): `flash.py`, `reach.py`, `drift.py`, `trim_mismatch.py`; plain decks: `mismatch.sp`, `resolve.sp` (on `outer_block.inc`), `power.sp`, `trim_dip.sp`, `cmp_p150_tb.sp` and the block benches `*_tb.sp` |
| `meas/` | the measurement code (threshold searches, trim curves, ramp decoding, crossing and output timing), tested in `tests/` |
| `signoff/` | `argel.limits.toml` (an equal copy of the locked limits), `argel.toml` (cells, benches, the project's own rows, the circuit fault), `cmp_p150.toml` (the drawn cell: DRC, LVS, extraction, its rows, the layout fault), `pending`; `crossings/` and `trim_mismatch/` hold the configurations run outside CI |
| `tests/` | the measurement and bench tests; `faults/` the planted faults (patches applied to a copy) |
| `doc/` | `design_review.rst` (findings and what covers them), `datasheet.md`, `notes/` (one note a block: sizes, figures, each design failure with its cause and fix), `plots/` (the datasheet's curves and their script, the layout picture) |

## Run time

Run C, the whole `.ci/run`: 7 min 55 s wall, 54.3 CPU-minutes (3223.7 s user, 34.2 s system,
`/usr/bin/time -v`), on this 8-core machine. On a machine of 2 cores the same CPU would take about
27 minutes, and about twice that on a machine half as fast (not measured).

Each bench alone, `signoff sim` at one corner, on this machine with nothing else running (runs of
17:40 to 17:55 UTC on the benches of commit 2966f96 unless noted). Benches run side by side in
CI, where the same work took about 15 % more CPU than the sum of these.

| bench | what it runs | CPU | wall |
|---|---|---|---|
| flash, tt | 7 block runs (16 codes and the timing figures each, one transient a comparator, seven workers), the 256-step ramp as 8 transients of 33 conversions side by side, then one transient of 43 conversions searching the seven transitions | 13.4 min | 3.1 min |
| flash, slow | the same | 11.4 min | 3.0 min |
| flash, fast | the same | 9.8 min | 2.5 min |
| mismatch, slow | 80 runs (40 samples at -40 C, 40 at 105 C), 10 conversions each | 6.0 min | 48 s |
| drift, tt | code walk at 27 C, then one search a comparator at 105 C (seven workers) | 2.4 min | 38 s |
| reach, a corner | 4 block runs of one code each | 22 s (tt), 25 s (fast) | 7 to 9 s |
| power, tt | 12 conversions of the whole circuit, then the clock stopped low and high | 36 s | 36 s |
| resolve, slow | 10 probes, then 4 timed conversions | 9.5 s | 8.7 s |
| ones7_tb, a corner | 131 vectors of 2 ns | 21 s (tt), 20 s (slow) | 20 s |
| sr_latch_tb, clkdrv_tb, a corner | block benches | 3.4 s, 2.5 s | 3 s, 2 s |
| `signoff run signoff/cmp_p150.toml` | DRC, LVS, extraction, cmp_p150_tb and trim_dip at three corners, the layout fault | 84 s | 21 s |

The mismatch figures are from a run of 16:12 UTC and the power and ones7_tb (slow) ones from runs
of 17:25 UTC, on the decks that run C ran. The rows at all their corners add up to about 47
CPU-minutes.

Each bench's `minutes` is set to hold on 2 cores of a machine half as fast as this one, with the
other benches beside it: flash 60 minutes (about 13 CPU-minutes a corner here; the whole run's
54 CPU-minutes on 2 such cores is about 54 minutes of wall), drift 30 (2.4 CPU-minutes), the
other benches signoff's default of 30 (each under 1.5 CPU-minutes a run).
