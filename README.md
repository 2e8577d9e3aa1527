# Argel

Argel is a trimmed, reference-less 3-bit flash ADC hard macro for the motor-control and
current-sense peripheral of a microcontroller: 200 MS/s, full scale 0.4 V peak-to-peak
differential at a 0.8 V common mode (one LSB is 50 mV), on IHP SG13G2 at 1.2 V. It has no
resistor ladder and no reference buffer: each of its seven thresholds is built into a StrongARM
comparator by an unequal input pair, and trimmed by a switched bank of MOS source resistors under
each input device. A 4-bit two's-complement code per comparator (pins, from the fuses) moves its
threshold in steps of about 10 mV. The converter draws no static current.

```
            VINP ──┬────────┬──── ··· ────┐   100 Ω per side in every bench; 0.49 pF MIM a side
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

## Results

All figures are from the schematic (no block is drawn yet; `cmp_p150`'s layout is a later
issue), ngspice 45 with the kit's PSP models. **Run B** is `.ci/run` (the tests, then
`signoff run signoff/argel.toml`) from a fresh clone of commit 84bf530 with an empty HOME, on this
machine (8 cores), started 2026-12-22 02:54 UTC: verdict `SIGNOFF OPEN` (every failed item is on
`signoff/pending`). An earlier whole run (run A, 01:15 UTC, commit 4e7f425, before the search
window was widened to +-320 mV) gave the same figures. The model's and the logic's rows have no figure yet:
the model, the trim search and its flow are not built (third issue and after).

| row (limit) | figure | corners | source | run |
|---|---|---|---|---|
| convert_tt: missing codes + backward steps = 0 | 0 | tt | schematic | B |
| convert_corners: = 0 | 0, 0, 0 | tt, slow, fast | schematic | B |
| trimmed_transitions: <= 12.5 mV | 4.69, 3.12, 9.38 mV | tt, slow, fast | schematic; codes from the stand-in search on the block runs, not yet the model's | B |
| untrimmed_outer_mismatch: -54 .. +46 mV, 40 samples | -32.6 .. -0.9 mV (-40 C), -9.1 .. +28.2 mV (105 C) | slow | schematic | B |
| resolve_time: <= 2.0 ns | 1.133 ns (rise 1.133, fall 1.097) | slow | schematic (the row asks for the extracted cell: pending layout) | B |
| power: < 1.1 mW | 0.392 mW; clock stopped low 0.53 uA, high 0.083 uA | tt | schematic | B |
| drift_105c (stretch): <= 25 mV | 15.08 mV | tt | schematic, block runs at 105 C | B |
| enob_after_trim, trim_settle, model_agreement | not built yet | | model | pending |
| search_bench, search_reset, flow_routed, flow_setup, flow_hold | not built yet | | RTL | pending |
| trim_monotonic (own): = 0 | 0, 0, 0 | tt, slow, fast | schematic, block runs | B |
| trim_range_up (own): >= 54 mV | 83.9, 56.3, 113.4 mV | tt, slow, fast | schematic, outer comparator | B |
| trim_range_down (own): >= 46 mV | 80.3, 55.8, 106.4 mV | tt, slow, fast | schematic, outer comparator | B |
| encoder_codes (own): = 0 | 0, 0, 0 | tt, slow, fast | transistors (kit cells) | B |
| latch_hold (own): = 0 | 0, 0, 0 | tt, slow, fast | schematic | B |
| clock_lag (own): <= 150 ps | 84.1, 128.8, 62.9 ps | tt, slow, fast | schematic | B |

### Trim curves (design-review finding R1)

Each comparator's threshold at all 16 codes, block runs of `flash` at tt (run B); smallest and
largest step over the seven curves 5.0 and 15.6 mV at tt, 1.4 and 10.8 mV at slow, 8.3 and 20.8
mV at fast; every curve monotonic at every corner. The steps are wider than the plan's 6 to 10 mV
at tt: the units were enlarged so that the outer comparator still ranges +54/-46 mV at ss -40 C
(second review, case 1; doc/notes/comparator.md, failures 3 and 7).

![trim curves at tt](doc/plots/trim_curves_tt.png)

| code | cmp_m150 | cmp_m100 | cmp_m50 | cmp_z0 | cmp_p50 | cmp_p100 | cmp_p150 |
|---|---|---|---|---|---|---|---|
| -8 | -80.7 | -34.5 | 12.7 | 60.4 | 119.0 | 181.2 | 242.9 |
| -7 | -96.3 | -48.2 | 0.5 | 49.6 | 107.1 | 168.2 | 229.0 |
| -6 | -109.8 | -60.1 | -9.9 | 40.4 | 97.1 | 157.4 | 217.3 |
| -5 | -122.0 | -71.0 | -19.6 | 31.8 | 87.9 | 147.1 | 206.0 |
| -4 | -132.4 | -80.2 | -27.7 | 24.5 | 79.8 | 138.4 | 197.0 |
| -3 | -143.0 | -89.6 | -36.0 | 17.1 | 72.0 | 129.6 | 187.1 |
| -2 | -152.3 | -97.9 | -43.4 | 10.7 | 64.8 | 121.8 | 178.5 |
| -1 | -162.0 | -106.3 | -50.7 | 4.0 | 57.6 | 113.7 | 169.5 |
| +0 | -167.0 | -112.4 | -57.6 | -3.0 | 49.5 | 104.3 | 159.0 |
| +1 | -178.2 | -122.3 | -66.2 | -10.7 | 40.9 | 94.8 | 148.0 |
| +2 | -188.5 | -131.3 | -74.3 | -17.9 | 32.9 | 85.9 | 138.0 |
| +3 | -199.9 | -141.5 | -83.4 | -26.0 | 24.0 | 75.7 | 126.6 |
| +4 | -208.2 | -149.3 | -90.5 | -32.6 | 16.8 | 67.9 | 118.0 |
| +5 | -220.4 | -160.2 | -100.2 | -41.3 | 7.0 | 56.8 | 105.7 |
| +6 | -231.8 | -170.7 | -109.6 | -49.9 | -2.6 | 46.2 | 93.8 |
| +7 | -245.9 | -183.5 | -121.3 | -60.5 | -14.3 | 32.9 | 78.7 |

Threshold in mV of VINP - VINN (run B, tt). The slow corner's curves: `doc/plots/trim_curves_slow.png`.

### The outer comparator untrimmed (findings R6, R7)

`mismatch` at slow (ss, 1.08 V), code 0, 40 fixed-seed samples at each temperature (run B):
mean -17.3 mV and sigma 7.9 mV at -40 C; mean +9.6 mV and sigma 9.2 mV at 105 C, threshold less
+150 mV. The two temperatures' means centre on -3.9 mV (the window's centre is -4) and lie 26.8 mV
apart (the plan's R7 budget: at most 30 mV). Sigma at 105 C is over the plan's 8 mV (R6): the row
holds with 17.8 mV to spare on its worst sample, but the plan's 99 % confidence for every seed set
needs 8 mV; see "Plan budgets missed or tight" below.

### Block runs against the whole circuit

The stand-in trim search (and later the model) works from block runs of one comparator with its
latch, clock driver and loads, and a small replica of each sibling comparator's front end (their
kickback on the shared inputs, doc/notes/comparator.md, failure 6). At the chosen codes the whole
circuit's transitions (read off the ramp to +-0.78 mV) lie within 2.7 mV of the block runs'
thresholds at tt, 2.0 mV at slow and 4.5 mV at fast (run B). The plan budgets 3 mV for this.


## Corner crossings (outside CI)

`flash` once at each crossing the ranges allow beyond the three corners (`make crossings`,
`signoff/crossings/argel_crossings.toml`), schematic, 2026-12-22:

| crossing | code faults | worst transition | steps | outer range up / down | note |
|---|---|---|---|---|---|
| ff, 1.08 V, 105 C, bcs passives | 0 | 7.81 mV | 6.1 to 27.0 mV | +143.0 / -138.6 mV | failed first: a threshold 161 mV from ideal, outside the search's then +-160 mV (doc/notes/comparator.md, failure 8); rerun 02:25 UTC with +-320 mV |
| ss, 1.08 V, -40 C, bcs passives | 0 | 3.12 mV | 1.7 to 10.6 mV | +56.3 / -55.8 mV | 01:51 UTC, +-160 mV search window |
| ff, 1.32 V, 105 C, wcs passives | 0 | 9.38 mV | 8.1 to 20.8 mV | +113.3 / -106.7 mV | 01:52 UTC, +-160 mV search window |

## Plan budgets missed or tight

These are the design plan's budgets (targets with margin), not the specification's limits; every
locked row above holds. Each stands here with its figure and run until a later pass mends it.

- Mismatch sigma of the outer comparator 9.2 mV at slow 105 C (budget 8 mV; 7.9 mV at -40 C); run B.
- Trim steps 1.4 to 20.8 mV over the corners (budget 5 to 11 mV): the trim step scales with the
  branch current, which more than doubles from ss -40 C to ff 105 C. At fast the rounding to the
  nearest code can reach about 10 mV of the 12.5 mV row; run B.
- Block runs against the whole circuit 4.5 mV at fast (budget 3 mV; 2.7 at tt); run B.
- Encoder delay at slow 1036 ps (budget 600 ps; four xor levels of kit cells), CODE still settles
  about 2.2 ns before the capture edge (doc/notes/ones7.md, `ones7_tb`).
- The SR latch has 16 devices (plan: about 10) to meet its 150 ps (doc/notes/sr_latch-clkdrv.md).

## Set up and run on a fresh machine

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), ngspice 45 with
the kit's OSDI models, and `signoff`, the project's sign-off command. `signoff` is a tool the
project needs: it runs every bench at every corner and holds each figure to the locked limits.
Its last line decides: only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything
that failed is on `signoff/pending`).

    python3 -m pip install -r requirements.txt     # set up (numpy, pytest)
    make ramp     # the whole circuit converts the 256-step ramp at tt and prints its codes
    make test     # the tests, then `signoff run` on every configuration in signoff/, then the pending list

`make bench BENCH=resolve CORNER=slow` runs one bench at one corner and prints all its figures;
`make cells` regenerates the seven comparators from `cells/gen_cmp.py`; `make crossings` runs
`flash` once at the corner crossings (outside CI). CI runs `.ci/run`, which installs what it uses
and runs `make test`.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file: the seven comparators (generated by `cells/gen_cmp.py` from one hand-written template, committed with it), `sr_latch`, `clkdrv`, `full_adder`, `ones7`, the macro `argel` |
| `benches/` | the benches: `flash.py`, `mismatch.py`, `resolve.py`, `drift.py` (command benches on `argelsim.py`, which writes their decks), `power.sp` and the block decks `*_tb.sp` |
| `meas/` | the measurement code (threshold search bookkeeping, trim curves, ramp decoding, crossing times), tested in `tests/` |
| `signoff/` | `argel.limits.toml` (an equal copy of the locked limits), `argel.toml` (cells, benches, the project's own rows), `pending` |
| `doc/` | `design_review.rst` (findings and what covers them), `datasheet.md`, `notes/` (one note a block: sizes, figures, each design failure with its cause and fix), `plots/` (the datasheet's curves and their script) |

## Run time (finding R5)

Measured on this machine (8 cores), schematic. Time points per conversion, from ngspice's data rows
in run B: block run 180 (tt), 184 (slow), 177 (fast); whole circuit 181, 185, 173. Device counts:
a comparator 60 MOS, a block run about 165 (comparator, SR latch, clock driver, a full adder and
pin loads, six sibling replicas of 7 or 8 devices), the whole-circuit bench about 700.

| bench | what it runs | wall | CPU | run |
|---|---|---|---|---|
| flash, tt | 7 x 16 codes x 11 probes of 2 conversions (seven workers), then the 256-step ramp as 8 transients of 34 conversions side by side | 6.5 min | 44.0 min | `signoff sim ... flash --corner tt`, 01:08 UTC, final sizes |
| mismatch, slow | 80 samples (40 at -40 C, 40 at 105 C), 11 probes each | 2.8 min | 21.2 min | `signoff sim ... mismatch --corner slow`, 01:57 UTC |
| resolve, slow | 11 probes, then one transient of 5 conversions | 23 s | 20 s | `signoff sim ... resolve --corner slow`, 01:53 UTC |
| drift, tt | code walk at 27 C (3 to 4 codes a comparator), 7 searches at 105 C | 80 s | 6.0 min | `signoff sim ... drift --corner tt`, 01:53 UTC |
| power, tt | 53 conversions of the whole circuit | 3.3 min | 3.2 min | `signoff sim ... power --corner tt`, 01:53 UTC |
| ones7_tb, sr_latch_tb, clkdrv_tb, tt | block benches | 30 s, 3 s, 2 s | 27 s, 3 s, 3 s | `signoff sim`, 01:58 UTC |

These single-bench runs searched with eleven probes over +-160 mV; the search has twelve over
+-320 mV since (about 9 % more CPU in the block runs). Run B's whole time below includes that.

The whole `signoff run signoff/argel.toml` in run B: 26.5 min wall within `.ci/run`'s 26.6 min. The plan's budget ("flash" 7 to 12 min of wall time
a corner) holds; the whole-circuit ramp was reshaped into eight transients side by side (an
unbroken ramp took over 20 min). CI's wall time is below.

### CI

Run B (`.ci/run` from a fresh clone, HOME empty, 8 cores): 26 min 35 s wall, 204 min CPU, exit 0;
the tests' last line `200 passed`, signoff's last line `SIGNOFF OPEN argel (not signed off): 1
passed; open: spec; ...`. The aim is 30 min. On a machine of 2 cores the same CPU would take about
1.7 hours, near CI's limit of 2 hours (not measured; see the closing note of this issue).

