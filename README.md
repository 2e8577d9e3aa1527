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

**Run J** is `.ci/run` (the tests, `make layout`, then `signoff run` on `signoff/argel.toml` and
`signoff/cmp_p150.toml`) from a fresh clone of commit 9512fab with an empty HOME, on this machine
(8 cores), started 2026-12-22 21:22 UTC: exit 0; `350 passed`; **`SIGNOFF PASS argel`** (spec 25
of 25 items, faults 3 of 3) and `SIGNOFF PASS cmp_p150`. The clone lay outside the workplace
folder, so signoff's lock check had nothing to compare there (N/A); in the working tree it passed.
ngspice 45 with the kit's PSP models, Icarus Verilog 13, Yosys 0.69, OpenROAD 26Q2.
`signoff/pending` still lists three open items of the project's own, none a locked row:
crossing_step_max, drift_105c_stretch and supply_table ("Plan budgets missed or tight", below).

"Extracted" means `cmp_p150` from its layout (Magic's extraction, as signoff runs it) and the rest
from netlists; "schematic" means every block from its netlist (`signoff sim ... --schematic`, runs
of 16:30 UTC on the benches before the model, with the block runs at the same reltol but the ramp
then at reltol 1e-3 and a 100 ps step and every predicted code in five probes); "model" means the
real-number SystemVerilog model with the parameters of the same run's block runs.

| row (limit) | run J, tt / slow / fast | source | schematic |
|---|---|---|---|
| convert_tt, convert_corners: missing codes + backward steps = 0 (search's codes loaded) | 0 / 0 / 0 | extracted | 0 (tt) |
| trimmed_transitions: <= 12.5 mV (bound, reading included; search's codes) | 7.03 / 3.91 / 7.03 mV | extracted | 7.03 mV (tt) |
| enob_after_trim: >= 2.7 bits (19 MHz sine, -0.5 dBFS, 4096 coherent conversions) | 2.988 / 3.001 / 2.987 bits | model | |
| trim_settle: <= 4096 conversions | 1037 / 1037 / 1037 | model | |
| model_agreement: <= 5 mV (model against the ramp's transitions; bound) | 3.33 / 2.31 / 3.12 mV | model vs extracted | |
| untrimmed_outer_mismatch: -54 .. +46 mV, 40 samples a temperature (slow) | -49.75 .. -0.25 mV (-40 C), -15.75 .. +40.25 mV (105 C) | extracted | -47.25 .. -14.75, -13.75 .. +21.75 mV |
| resolve_time: <= 2.0 ns (slow) | 1.299 ns (rise 1.299, fall 1.252) | extracted | 1.079 ns (older numerics) |
| power: <= 1.1 mW (tt) | 0.381 mW; clock stopped low 0.87 uA, high 0.17 uA | extracted | |
| drift_105c (stretch): <= 25 mV (tt) | 26.1 mV, missed (on `signoff/pending`) | extracted, block runs | |
| search_bench: 0 failures | 0 (9 case runs) | RTL on the model | |
| search_reset: 0 unknown outputs | 0 | RTL in Icarus | |
| flow_routed: 0 violations | 0 | OpenROAD flow | |
| flow_setup, flow_hold: >= 0 ns (slow and fast, 5 % derate) | +0.805 ns (slow), +0.108 ns (fast) | OpenROAD flow | |
| trim_monotonic (own): = 0 | 0 / 0 / 0 | extracted, block runs | 0 |
| trim_range_up (own): >= 54 mV, least of seven | 82.0 / 62.0 / 86.5 mV | extracted, block runs | 87.2 mV (tt) |
| trim_range_down (own): >= 46 mV, least of seven | 75.1 / 55.9 / 79.4 mV | extracted, block runs | 78.5 mV (tt) |
| trim_step_max (own): <= 16 mV | 14.4 / 10.6 / 15.4 mV | extracted, block runs | 14.1 mV (tt) |
| trim_step_min (own): >= 3 mV | 9.6 / 6.9 / 9.9 mV | extracted, block runs | 9.9 mV (tt) |
| trim_carry (own): <= 30 % | 4.6 / 9.8 / 4.9 % | extracted, block runs | 5.0 % (tt) |
| block_agreement (own): <= 2.5 mV | 1.13 / 0.75 / 2.00 mV | extracted | |
| trim_reach (own): >= 25 mV | 62.6 / 39.4 / 28.6 mV | extracted, block runs | |
| encoder_codes, latch_hold (own): = 0 | 0 / 0 / 0 each | transistors (kit cells) | |
| clock_lag (own): <= 150 ps | 83.5 / 127.9 / 62.5 ps | transistors | |
| decide (cmp_p150 alone): <= 1.6 ns | 0.562 / 0.992 / 0.440 ns | extracted | |
| trim_line_dip (cmp_p150 alone): <= 20 mV | 13.8 / 11.4 / 15.4 mV | extracted | |

Margins (run J, worst corner): trimmed_transitions 5.5 mV; enob_after_trim 0.29 bits (fast);
model_agreement 1.67 mV (tt); trim_settle 3059 conversions; untrimmed_outer_mismatch 4.25 mV at
-40 C and 5.75 mV at 105 C; resolve_time 0.70 ns; power 0.72 mW; flow setup 0.81 ns and hold
0.11 ns; trim_range_up 8.0 mV and trim_range_down 9.9 mV (slow); trim_step_max 0.6 mV (fast);
trim_step_min 3.9 mV; trim_carry 20 points; block_agreement 0.5 mV (fast); trim_reach 3.6 mV
(fast); clock_lag 22 ps; decide 0.61 ns; trim_line_dip 4.6 mV. Every figure of run J that the
benches before the model also measured is equal to run C's (commit 2966f96), except resolve_time
(1.259 ns then, at reltol 1e-3 and 100 ps; doc/notes/comparator.md, failure 17).

The four planted faults, each caught in run J (signoff's faults check, 3 of 3 in argel and 1 of 1
in cmp_p150): `tests/faults/cmp_m150_bank_gate.patch` (circuit: trim_reach missed),
`tests/faults/cmp_p100_bank_weight.patch` (circuit, moves a figure of the model: `make
model-step` reads cmp_p100's curve through a partial model, whose smallest step falls to -4.1 mV
and largest rises to 22.9 mV against 10.85 and 14.35 mV clean, runs of 19:24 and 19:27 UTC),
`tests/faults/trim_search_rounding_signed.patch` (logic: the rounding truncates; search_bench 9
failures) and `tests/faults/layout_unit_gate_via.patch` (layout: LVS).

### The model and the trim search

The model (`model/argel_model.sv`, doc/notes/model.md) decides `vin(t + ta_k) > th_k[C_k]` at each
rising CLK edge and moves THERM_k after its decision delay; CODE counts the ones. `flash` writes
its parameters from its own block runs at each corner, then (benches/modelsim.py, Icarus): the
trim search (`rtl/trim_search.sv`, doc/notes/trim_search.md) on the model over the 256-step
staircase; the model's transitions at the search's codes on a 0.05 mV staircase; the model's
19 MHz sine. Run J:

| corner | search's codes, cmp_m150 .. cmp_p150 | conversions | model_error_mv (ramp; bound) | model against the closed-loop searches (bound) | ENOB |
|---|---|---|---|---|---|
| tt | -3 -1 -1 0 0 0 +1 | 1037 | 3.33 | 1.13 | 2.988 bits |
| slow | +1 +1 +1 -1 -2 -2 -3 | 1037 | 2.31 | 0.78 | 3.001 bits |
| fast | -6 -4 -3 -1 +2 +3 +5 | 1037 | 3.12 | 2.05 | 2.987 bits |

The ramp reads a transition to a staircase step (+-0.78 mV, included in the bound) and runs at
looser numerics (reltol 2e-3) than the closed-loop searches of the whole circuit (1e-3, 0.125 mV):
the model lies within 2.05 mV of the latter at every corner, and within 3.33 mV of the ramp's
readings. The search's codes equal the codes nearest the ideal on the block curves but for cmp_z0
at slow and fast, which takes -1 (+4.25 and +6.00 mV) where the nearest is 0 (-4.12 and
-5.62 mV): the search counts in whole staircase steps (1.5625 mV), both codes lie three steps from
ideal, and a tie keeps the lower u; within its rule (half the local step plus 0.78 mV).
The ideal 3-bit quantiser gives 3.02 bits on this test (tests/test_meas_enob.py). Walden figure
of merit at tt: 0.381 mW / (2^2.988 x 200 MS/s) = 240 fJ per conversion step.

The logic bench (`benches/logic.py`, run J): 9 case runs on made-up curves of tests/cases/search
(local steps 5, 11 and 15 mV, uneven steps, offsets where truncation or a fixed bias picks the
farther code, both ends of the range, staircases starting at steps 0, 60, 91, 137, 200 and 255),
0 failures; reset test 0 unknown outputs; 1037 conversions from start to done, 1297 where a
comparator ends at code -8 (one extra pass). Through the kit's OpenROAD flow (`flow/run.py`,
doc/notes/flow.md; run J): 2637 cells, 279 flip-flops, 0 routing violations, setup slack
+0.805 ns (slow) and hold slack +0.108 ns (fast) at 200 MHz with a 5 % derate, THERM taken 2.6 ns
after CLK at most and 0.15 ns at least.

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

### Timing figures for the model (run J, equal to run C)

`flash` prints, for each comparator at code 0, the decision delay (CLK pin 50 % to THERM 50 %,
20 mV past the threshold) and the aperture (when, after the CLK pin's edge, a step of the input
no longer reaches the decision). Over the seven: decision delay 0.567 to 0.619 ns at tt, 0.878 to
0.931 ns at slow, 0.435 to 0.489 ns at fast; aperture +27 to +47 ps at tt, +89 to +114 ps at slow,
+14 to +23 ps at fast.

### Output timing at the pins (run J, equal to run C)

From the 256-step ramp, at each THERM and CODE pin (a kit inverter and 10 fF each): the latest
settling after a rising CLK edge is 2.362 ns at slow (CODE1), leaving 2.64 ns before the next
edge; 1.511 ns at tt and 1.034 ns at fast. The earliest change after a rising edge (the
consumer's hold) is 0.446 ns at fast (THERM0), 0.575 ns at tt and 0.921 ns at slow.

### The outer comparator untrimmed, and trimmed on mismatched dies

`mismatch` (a plain deck, benches/mismatch.sp) at slow, code 0, 40 fixed-seed samples at each
temperature (run C, extracted; run J gave the same extremes): mean -22.1 mV and sigma 10.4 mV at -40 C; mean +16.2 mV and sigma
12.1 mV at 105 C, threshold less +150 mV. On the schematic (16:30 UTC) sigma was 7.6 and 8.2 mV:
on the extraction the latch's mismatch takes 7.3 mV of it, the pair's 5.4 mV (each group's
mismatch alone, doc/notes/comparator.md, failure 13). The pair was re-centred on the extraction
so that both temperatures' extremes stand 4 to 6 mV inside the row.

`make trim-mismatch` (outside CI; signoff/trim_mismatch/argel_trim_mismatch.toml): 40 fixed-seed
mismatched dies of the extracted `cmp_p150` at slow and 40 at fast, each searched at all 16 codes
with its timing figures in its own block run, and trimmed as in production: those figures become a
partial model of cmp_p150 alone, and the trim search (`rtl/trim_search.sv`) runs on it over the
256-step staircase. Runs of 2026-12-22 on the benches of commit 2c2e05a: slow from 20:02 UTC
(54.7 CPU-minutes for both corners' first run, in which 3 fast dies stopped on a negative
aperture the model then refused: doc/notes/model.md, failure 4) and fast again from 20:30 UTC
(31.9 CPU-minutes):

| corner | untrimmed error (code 0) | codes picked | trimmed error: range | mean, sigma | dies within 2 / 4 / 6 mV |
|---|---|---|---|---|---|
| slow (ss 1.08 V -40 C) | -49.4 .. -1.1 mV | -7 .. 0 | -2.88 .. +3.50 mV | +0.23, 1.89 mV | 27 / 40 / 40 of 40 |
| fast (ff 1.32 V 105 C) | +25.9 .. +70.9 mV | +2 .. +6 | -5.88 .. +6.63 mV | -0.62, 3.47 mV | 10 / 30 / 39 of 40 |

The worst of the 80 dies is 6.63 mV from ideal after trim (fast, sample 9), within a quarter LSB
(12.5 mV) on every die of the 80; these are block-run thresholds, so the whole circuit adds up to
its distance from the block runs (row block_agreement, at most 2.0 mV in run J). The search's
code differs from the code nearest the ideal on 2 dies of 80 (slow sample 22: -3 where -2 is
nearest; fast sample 9: +4 where +5 is nearest), each within the search's rule (half the local
step plus half a staircase step). The runs before the search (16:13 and 16:24 UTC, nearest code
from the curve) gave 6.13 mV at worst.

### Block runs against the whole circuit (design review D2)

The model works from block runs of one comparator with its
SR latch, the real clock driver, kit inverters on its trim pins and one replica of each sibling's
front end with its wire loads. `flash` searches each of the seven transitions of the whole circuit
once more, closed-loop, at the chosen codes (0.125 mV): the block runs lie within 1.13, 0.75 and
2.00 mV of it at tt, slow and fast (row block_agreement, half the last step included; run J).
Read off the staircase instead (+-0.78 mV, and the ramp's own looser numerics), the distance is
3.28, 2.28 and 3.09 mV (`block_ramp_error_mv`, printed).

## Corner crossings (outside CI)

`make crossings` (signoff/crossings/argel_crossings.toml) runs each block's shortest bench and
`flash` once at each crossing the ranges allow beyond the three corners, extracted `cmp_p150`,
2026-12-22 21:44 to 21:52 UTC on commit f4ec7d8 (the benches of run J; 31.3 CPU-minutes), flash
with the model and the trim search:

| crossing | flash: code faults, worst transition, steps, least range up / down | model: ENOB, model_error (ramp; closed-loop), conversions | block_agreement | reach | power | encoder, SR latch, clock driver | rows |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, fast passives (bcs) | 0; 5.47 mV; 6.13 to 9.38 mV; +54.5 / -49.4 mV | 3.002 bits; 4.09 / 1.15 mV; 1037 | 1.13 mV | 34.4 mV | 0.291 mW | 0 code errors; hold errors 0; CKI lag 126.1 ps | all met |
| ff, 1.08 V, 105 C, bcs | 0; 7.03 mV; 10.1 to 14.4 mV; +85.5 / -76.9 mV | 2.974 bits; 3.68 / 0.78 mV; 1037 | 0.75 mV | 47.1 mV | 0.324 mW | 0; 0; 85.3 ps | all met |
| ff, 1.32 V, 105 C, slow passives (wcs) | 0; 8.59 mV; 11.9 to 17.9 mV; +99.5 / -92.4 mV | 2.970 bits; 2.37 / 1.65 mV; 1037 | 1.63 mV | 45.4 mV | 0.489 mW | 0; 0; 63.4 ps | trim_step_max missed: 17.875 mV (at most 16) |

The miss stays listed in `signoff/pending` (crossing_step_max): with slow (high-resistance) poly
the bank's step is largest; shrinking it costs the range at ss 1.08 V -40 C with fast passives,
where the least range up is 54.5 mV of the 54 asked, the thinnest margin of all; there too the
model's distance from the ramp's readings is 4.09 mV of the 5 allowed (1.15 mV from the
closed-loop searches). At ff 1.32 V 105 C with slow passives the apertures reach -17 ps (the
model reads the input's past for them, doc/notes/model.md). The crossings of 16:30 UTC (before
the model, nearest codes) gave the same code faults, steps and the same miss.

## Layout of cmp_p150

![cmp_p150 layout](doc/plots/cmp_p150_layout.png)

41.34 x 21.05 um (870 um2), drawn by `layout/cmp_p150.py` from the kit's PCells (doc/notes/layout.md:
floorplan, interleaving, checks). In run J (as in run C): DRC 0 violations (KLayout, the kit's decks), LVS
match, 145.3 fF of extracted wiring; decide 0.562 / 0.992 / 0.440 ns and trim line dip 13.8 / 11.4
/ 15.4 mV at tt / slow / fast (`signoff/cmp_p150.toml`).

## Plan budgets missed or tight

These are the design plan's budgets (targets with margin) and the project's own marks, not the
specification's limits; each stands here with its figure and run.

- A code fused at 1.2 V and 27 C lies up to 34.6 mV from ideal at 1.32 V and 105 C (tt, block
  runs; `make supply-table`, 2026-12-22 21:01 UTC; datasheet, "A fused code over supply and
  temperature", design review D5): a gain of the whole threshold set (+21 % there), not an
  offset. Not reduced (on `signoff/pending`, supply_table).
- Mismatch sigma of the outer comparator 10.4 mV at slow -40 C and 12.1 mV at 105 C, extracted
  (budget 8 mV, finding R6); the latch's 1.5/0.2 um devices are the largest share. The row holds
  by 4.25 mV (run C, and run J). A larger latch needs the layout's latch columns redrawn and the seven
  comparators re-centred.
- Untrimmed means 38 mV apart between -40 and 105 C (budget 30 mV, finding R7; run C).
- Trim step 17.9 mV at the crossing ff 1.32 V 105 C with slow passives (limit 16 at the corners).
- drift_105c (stretch) 26.1 mV at tt (limit 25; run B's earlier bank gave 15.1 mV; run J).
- trim_step_max holds by 0.6 mV at fast and trim_reach by 3.6 mV at fast (run J).
- Comparator input-referred noise, an estimate from .noise: 0.56 / 0.42 / 0.75 mV rms at tt /
  slow / fast (budget 2 mV; `make noise`, 20:19 UTC; datasheet).
- Encoder delay at slow 1045 ps (budget 600 ps; four xor levels of kit cells); CODE still settles
  2.6 ns before the capture edge (run J).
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

The benches also need Icarus Verilog (iverilog, vvp: the model and the trim search), Yosys and
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow; the trim search's
flow). `make ramp` ends with the codes (and names any row without a value); it fails on anything
else. `make bench BENCH=resolve CORNER=slow` runs one bench at one corner and prints all its
figures; `make logic` the trim search's bench on the model and its reset test; `make flow` the
trim search through OpenROAD (build/flow); `make model-step` cmp_p100's curve through a partial
model (the model fault's own test); `make layout` writes build/gds/cmp_p150.gds; `make benches`
rewrites benches/siblings_p150.inc (generated, from the comparators' netlists, by
`benches/argelsim.py siblings 6`). Outside CI (not run by it): `make trim-mismatch` (80
mismatched dies trimmed by the search, about 60 CPU-minutes), `make crossings`, `make
supply-table` (D5, 11 CPU-minutes), `make noise` and `make resolve-od` (the datasheet's noise
estimate and resolve time against overdrive). CI runs `.ci/run`, which checks the tools, installs
what it uses from PyPI and runs `make test`.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file, each hand-written with its sizing reasons: the seven comparators, `sr_latch`, `clkdrv`, `full_adder`, `ones7`, the macro `argel` |
| `layout/` | `cmp_p150.py`: the outer comparator drawn from the kit's PCells (GDS under build/, never committed) |
| `benches/` | command benches on `argelsim.py` (which writes their decks) and `modelsim.py` (which runs the model in Icarus): `flash.py`, `reach.py`, `drift.py`, `trim_mismatch.py`, `model_step.py`, `supply.py`, `logic.py` (with `logic_reset.sv`); plain decks: `mismatch.sp`, `resolve.sp` (on `outer_block.inc`), `power.sp`, `trim_dip.sp`, `cmp_p150_tb.sp`, `noise.sp`, `resolve_od.sp` and the block benches `*_tb.sp` |
| `model/` | `argel_model.sv`, the real-number model of the macro; `model_run.sv` and `search_run.sv`, its testers (the fine staircase and the sine; the trim search over the 256-step staircase) |
| `rtl/` | `trim_search.sv`, the trim search (synthesisable SystemVerilog) |
| `flow/` | the trim search through the kit's OpenROAD-flow-scripts: `run.py`, `config.mk`, `constraint.sdc`, Tcl hooks |
| `meas/` | the measurement code (threshold searches, trim curves, ramp decoding, crossing and output timing, the model's files, ENOB, noise), tested in `tests/` |
| `signoff/` | `argel.limits.toml` (an equal copy of the locked limits), `argel.toml` (cells, benches, the project's own rows, the circuit fault), `cmp_p150.toml` (the drawn cell: DRC, LVS, extraction, its rows, the layout fault), `pending`; `crossings/`, `trim_mismatch/`, `model_step/`, `supply/`, `noise/` and `resolve_od/` hold the configurations run outside CI (model_step also as the model fault's own test) |
| `tests/` | the measurement and bench tests; `cases/` the project's test inputs (the trim search's curves in `cases/search/`); `faults/` the planted faults (patches applied to a copy) |
| `doc/` | `design_review.rst` (findings and what covers them), `datasheet.md`, `notes/` (one note a block: sizes, figures, each design failure with its cause and fix), `plots/` (the datasheet's curves and their script, the layout picture) |

## Run time

Run J, the whole `.ci/run`: 8 min 32 s wall, 51.0 CPU-minutes (3015.6 s user, 45.0 s system,
`/usr/bin/time -v`), on this 8-core machine with nothing else running. On a machine of 2 cores the
same CPU would take about 26 minutes, and about twice that on a machine half as fast (not
measured). Run L, `.ci/run` from a fresh clone of cdf54bf (the benches' model runner and the
supply bench's block runs tidied, same figures), HOME empty, 22:03 UTC: exit 0, 8 min 57 s wall,
54.2 CPU-minutes (3204.0 s user, 47.9 s system); `SIGNOFF PASS argel` and `SIGNOFF PASS
cmp_p150`, every figure in signoff's report equal to run J's. Run C, before the model, the search
and the flow: 54.3 CPU-minutes; runs of those benches varied by about 3 CPU-minutes from run to
run with the machine's load.

Each bench alone, `signoff sim` (or the command) at one corner, on this machine. Benches run side
by side in CI, where the same work took about 15 % more CPU than the sum of such runs (run C).

| bench | what it runs | CPU | wall |
|---|---|---|---|
| flash, tt | 7 block runs (16 codes and the timing figures each, one transient a comparator, seven workers), the model (the trim search, a fine staircase, the sine: Icarus, about 10 s), the 256-step ramp as 8 transients of 33 conversions side by side, then one transient of 43 conversions searching the seven transitions | 12.7 min | 3.1 min |
| flash, slow | the same | 12.3 min | 3.3 min |
| flash, fast | the same | 9.8 min (run of 17:50 UTC, before the model) | 2.5 min |
| mismatch, slow | 80 runs (40 samples at -40 C, 40 at 105 C), 10 conversions each | 6.0 min | 48 s |
| drift, tt | code walk at 27 C, then one search a comparator at 105 C (seven workers) | 2.4 min | 38 s |
| flow | the trim search through OpenROAD-flow-scripts, NUM_CORES=2 | 3.3 min | 2.1 min |
| logic | 9 case runs of the search on the model and the reset test (Icarus) | 0.8 s | 1 s |
| reach, a corner | 4 block runs of one code each | 22 s (tt), 25 s (fast) | 7 to 9 s |
| power, tt | 12 conversions of the whole circuit, then the clock stopped low and high | 36 s | 36 s |
| resolve, slow | 10 probes, then 4 timed conversions (reltol 1e-4, 20 ps) | 25 s | 25 s |
| ones7_tb, a corner | 131 vectors of 2 ns | 21 s (tt), 20 s (slow) | 20 s |
| sr_latch_tb, clkdrv_tb, a corner | block benches | 3.4 s, 2.5 s | 3 s, 2 s |
| `make model-step` (the model fault's own test) | one block run of cmp_p100 (16 codes and timing), 16 runs of the partial model | 41 s | 41 s |
| `signoff run signoff/cmp_p150.toml` | DRC, LVS, extraction, cmp_p150_tb and trim_dip at three corners, the layout fault | 84 s | 21 s |

Runs of 2026-12-22 (UTC): flash tt 19:30 to 19:34 and slow 20:40 to 20:43, flow ended 21:17,
model-step 19:24, resolve between 20:45 and 21:00 (on the deck of run J), logic by `/usr/bin/time`
on the helper's last run; the others from run C's notes (17:25 to 17:55 UTC, on decks that run J ran unchanged). signoff's fault check in run J took
82 s for its three faults.

Each bench's `minutes` is set to hold on 2 cores of a machine half as fast as this one, with the
other benches beside it: flash 60 minutes (about 13 CPU-minutes a corner here; the whole run's
51 CPU-minutes on 2 such cores is about 51 minutes of wall), drift 30 (2.4 CPU-minutes), flow 15
(3.3 CPU-minutes on 2 threads), the other benches signoff's default of 30 (each under 1.5
CPU-minutes a run).
