# Argel

Argel is a trimmed, reference-less 3-bit flash ADC hard macro for the motor-control and
current-sense peripheral of a microcontroller: 200 MS/s, full scale 0.4 V peak-to-peak
differential at a 0.8 V common mode (one LSB is 50 mV), on IHP SG13G2 at 1.2 V. It has no
resistor ladder and no reference buffer: each of its seven thresholds is built into a StrongARM
comparator by an unequal input pair, and trimmed by a switched bank of MOS source resistors under
each input device. A 4-bit two's-complement code per comparator (pins, from the fuses) moves its
threshold in steps of 6.9 to 13.4 mV over the corners (run P, below); a positive code lowers the
threshold. The converter draws no static current. The thresholds, the trim and every figure
below hold at an input common mode of 0.8 V: the built-in thresholds scale with the input pairs'
overdrive and so move with the common mode, the outer comparators' most; the trim is made at
0.8 V, and the application must hold its input's common mode there (the datasheet's operating
conditions).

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

**Run P** is `.ci/run` (the tests, `make extracted`, then `signoff run` on every configuration
in `signoff/`) from a fresh clone of commit fb52a4d with an empty HOME, `shared/` beside it, on
this machine (8 cores), started 2026-12-23 14:57 UTC: exit 0; `427 passed`; **`SIGNOFF PASS
argel`** (spec 30 of 30 items, faults 3 of 3, lock 2 of 2) and `SIGNOFF PASS` on each of
`cmp_m150`, `cmp_m100`, `cmp_m50`, `cmp_z0`, `cmp_p50`, `cmp_p100` and `cmp_p150` (DRC 0, LVS
match, their rows); 15 min 09 s wall, **69.1 CPU-minutes** (4071.8 s user, 76.2 s system,
`/usr/bin/time -v`): over the 60 this project holds itself to (below, "Run time", and
`signoff/pending`). ngspice 45 with the kit's PSP models, Icarus Verilog 13, Yosys 0.69, OpenROAD
26Q2. The commits after fb52a4d change documents, plots and `signoff/pending` only.

"Extracted" means all seven comparators from their layouts and the rest from netlists; "model"
means the real-number SystemVerilog model with the parameters of the same run's block runs.
The schematic-only runs of earlier sizes (run M3's README) were not repeated at these sizes.

| row (limit) | run P, tt / slow / fast | source |
|---|---|---|
| convert_tt, convert_corners: missing codes + backward steps = 0 (search's codes loaded) | 0 / 0 / 0 | extracted |
| trimmed_transitions: <= 12.5 mV (bound, reading included; search's codes) | 5.47 / 5.47 / 7.03 mV | extracted |
| enob_after_trim: >= 2.7 bits (19 MHz sine, -0.5 dBFS, 4096 coherent conversions) | 2.995 / 3.006 / 2.975 bits | model |
| trim_settle: <= 4096 conversions | 1037 / 1037 / 1037 | model |
| model_agreement: <= 5 mV (model against the ramp's transitions; bound) | 2.71 / 2.74 / 4.08 mV | model vs extracted |
| untrimmed_outer_mismatch: -54 .. +46 mV, 40 samples a temperature (slow) | -40.25 .. -19.25 mV (-40 C), -2.25 .. +24.25 mV (105 C) | extracted |
| outer_offset_sigma (own): <= 8 mV, same samples | 4.80 mV (-40 C), 5.47 mV (105 C); means -28.29 and +13.01 mV | extracted |
| outer_window_3sigma (own): mean -/+ 3 sigma inside -54 .. +46 mV | -42.70 .. -13.88 mV (-40 C), -3.39 .. +29.42 mV (105 C) | extracted |
| resolve_time: <= 2.0 ns (slow) | 1.554 ns (rise 1.541, fall 1.554) | extracted |
| power: <= 1.1 mW (tt), all ten THERM and CODE pins toggling | 0.702 mW (10 pins toggled); clock stopped low 0.70 uA, high 0.35 uA | extracted |
| drift_105c (stretch): <= 25 mV (tt) | 23.75 mV (a bound: block runs read to 0.125 mV), met | extracted, block runs |
| search_bench: 0 failures | 0 (9 case runs) | RTL on the model |
| search_reset: 0 unknown outputs | 0 | RTL in Icarus |
| flow_routed: 0 violations | 0 | OpenROAD flow |
| flow_setup, flow_hold: >= 0 ns (slow and fast, 5 % derate) | +0.805 ns (slow), +0.108 ns (fast) | OpenROAD flow |
| trim_monotonic (own): = 0 | 0 / 0 / 0 | extracted, block runs |
| trim_range_up (own): >= 54 mV, least of seven | 76.5 / 60.0 / 79.5 mV | extracted, block runs |
| trim_range_down (own): >= 46 mV, least of seven | 68.1 / 52.6 / 70.1 mV | extracted, block runs |
| trim_step_max (own): <= 16 mV | 13.1 / 10.1 / 13.4 mV | extracted, block runs |
| trim_step_min (own): >= 3 mV | 8.9 / 6.9 / 9.4 mV | extracted, block runs |
| trim_carry (own): <= 30 % | 5.3 / 6.8 / 7.2 % | extracted, block runs |
| block_agreement (own): <= 2.5 mV | 1.50 / 1.63 / **2.50** mV (at its limit) | extracted |
| trim_reach (own): >= 26 mV, all seven | 64.2 / 31.0 / 26.5 mV | extracted, block runs |
| encoder_codes, latch_hold (own): = 0 | 0 / 0 / 0 each | transistors (kit cells) |
| clock_lag (own): <= 150 ps | 83.5 / 127.9 / 62.5 ps | transistors |
| unfinished_rate (own): <= -12 log10 a conversion | -47.0 / **-12.60** / -187.7 | extracted cmp_p50, latch, encoder |
| unfinished_dp_dn, unfinished_codes (own): = 0 | 0 / 0 / 0 each | the same bench |
| unfinished_code_rate (stretch): <= -12 | -33.9 / **-7.74** (missed) / -148.8 | the same bench |
| decide (each comparator alone): <= 1.6 ns | 0.88 to 0.98 / 1.28 to 1.39 / 0.84 to 0.96 ns over the seven | extracted |
| trim_line_dip (cmp_p150 alone): <= 20 mV | 13.4 / 11.2 / 14.8 mV | extracted |

Margins (run P, worst corner): trimmed_transitions 5.5 mV (fast); enob_after_trim 0.27 bits
(fast); model_agreement 0.92 mV (fast); trim_settle 3059 conversions; untrimmed_outer_mismatch
13.75 mV at -40 C and 21.75 mV at 105 C; outer_offset_sigma 2.53 mV (105 C); outer_window_3sigma
11.3 mV (-40 C); resolve_time 0.45 ns; power 0.40 mW; drift_105c 1.25 mV; flow setup 0.81 ns and
hold 0.11 ns; trim_range_up 6.0 mV and trim_range_down 6.6 mV (slow); trim_step_max 2.6 mV
(fast); trim_step_min 3.9 mV; trim_carry 23 points; block_agreement 0 (fast, cmp_p150);
trim_reach 0.5 mV (fast, cmp_p150); clock_lag 22 ps; unfinished_rate 0.60 decades (slow);
decide 0.21 ns (cmp_z0, slow); trim_line_dip 5.2 mV.

The four planted faults, each caught in run P (signoff's faults check, 3 of 3 in `argel` and 1
of 1 in `cmp_p150`); the comparators are drawn, so a circuit fault is planted in the layout
script and the netlist alike (LVS matches, and the extraction carries it):
- `tests/faults/cmp_m150_bank_gate.patch` (circuit: cmp_m150's weight-8 N unit on the P bank's
  line): its own test `make reach CORNER=fast` misses reach_margin (26.625 mV clean at fast,
  `make reach`, 14:31 UTC);
- `tests/faults/cmp_p100_bank_weight.patch` (circuit, moves a figure of the model: cmp_p100's
  weight-1 P unit on the weight-8 line): `make model-step` reads cmp_p100's curve through a
  partial model and fails on its steps;
- `tests/faults/trim_search_rounding_signed.patch` (logic: the rounding truncates; search_bench
  fails);
- `tests/faults/layout_unit_gate_via.patch` (layout: the weight-0 units' gate vias, LVS).

### The comparators drawn

![cmp_p150, the outer comparator](doc/plots/cmp_p150_layout.png)
![cmp_m50, an inner comparator](doc/plots/cmp_m50_layout.png)

cmp_p150 (above) and cmp_m50 (below; its wide device on INP): 47.42 x 21.80 um (1034 um2) each,
one floorplan for all seven, each from its own device table (doc/notes/layout.md). The latch's
cross pairs are 6/0.3 um in four fingers of 1.5 um (design review E2 and F5; 3/0.3 um until the
comparators' output stage loaded O1 and O2 more and the offset sigma at 105 C reached 9.0 mV:
doc/notes/comparator.md, failure 22). Each comparator's wide device is sized on its extraction so
that its code 0 sits at the centre of the untrimmed window at slow, the midpoint of its -40 and
105 C thresholds at ideal - 4 mV; the two outer ones sit off it toward their ideal at fast, for
reach (`make centre`, 14:30 UTC, benches/centre.py):

| | cmp_m150 | cmp_m100 | cmp_m50 | cmp_z0 | cmp_p50 | cmp_p100 | cmp_p150 |
|---|---|---|---|---|---|---|---|
| wide device (um, 4 fingers) / dummy | 4.72 / 2.72 | 3.60 / 1.60 | 2.70 / 0.72 | two of 2.2, none | 2.68 / 0.68 | 3.58 / 1.58 | 4.72 / 2.72 |
| code 0 at -40 C / 105 C, from ideal (mV) | +21.6 / -19.6 | +11.4 / -19.1 | +5.4 / -13.4 | -2.9 / -3.1 | -13.4 / +4.9 | -19.1 / +10.9 | -28.1 / +13.1 |
| midpoint (target) | +1.0 (+1) | -3.9 (-4) | -4.0 (-4) | -3.0 (-4) | -4.3 (-4) | -4.1 (-4) | -7.5 (-7.5) |
| decide at tt / slow / fast (ns, run P) | 0.888 / 1.303 / 0.845 | 0.921 / 1.326 / 0.886 | 0.965 / 1.359 / 0.930 | 0.985 / 1.386 / 0.955 | 0.966 / 1.361 / 0.933 | 0.918 / 1.321 / 0.889 | 0.884 / 1.282 / 0.842 |

The narrow device is 2 um in two fingers in every comparator; the mirror pairs' wide devices are
equal or 0.02 um apart, the drawn cells' lines being symmetric (design review F5). cmp_z0's pair
is two equal devices, so its code 0 sits at -delta/2 (-4.3 mV at tt on its own bench, run P).

### The model and the trim search

The model (`model/argel_model.sv`, doc/notes/model.md) decides `vin(t + ta_k) > th_k[C_k]` at each
rising CLK edge and moves THERM_k after its decision delay; CODE counts the ones. `flash` writes
its parameters from its own block runs at each corner, then (benches/modelsim.py, Icarus): the
trim search (`rtl/trim_search.sv`, doc/notes/trim_search.md) on the model over the 256-step
staircase; the model's transitions at the search's codes on a 0.05 mV staircase; the model's
19 MHz sine. Run P:

| corner | search's codes, cmp_m150 .. cmp_p150 | conversions | model against the ramp (bound) | model against the closed-loop searches (bound) | ENOB |
|---|---|---|---|---|---|
| tt | -2 -2 -2 0 0 +1 +1 | 1037 | 2.71 mV | 1.55 mV | 2.995 bits |
| slow | +3 +1 +1 0 -2 -3 -4 | 1037 | 2.74 mV | 1.65 mV | 3.006 bits |
| fast | -6 -5 -3 0 +2 +4 +5 | 1037 | 4.08 mV | 2.55 mV | 2.975 bits |

The ramp reads a transition to a staircase step (+-0.78 mV, in the bound) at reltol 1e-3 at slow
and 2e-3 at tt and fast (doc/notes/comparator.md, failure 19); the closed-loop searches of the
whole circuit run at 1e-3 to 0.125 mV. The search's codes are the codes nearest the ideal on the
block curves but for cmp_p100 at slow (-3 where -2 is nearest), within the search's rule (half
the local step plus half a staircase step). The ideal 3-bit quantiser gives 3.02 bits on this
test (tests/test_meas_enob.py). Walden figure of merit at tt: 0.702 mW / (2^2.995 x 200 MS/s) =
440 fJ per conversion step.

The logic bench (`benches/logic.py`, run P): 9 case runs on made-up curves of tests/cases/search
(local steps 5, 11 and 15 mV, uneven steps, offsets where truncation or a fixed bias picks the
farther code, both ends of the range, staircases starting at steps 0, 60, 91, 137, 200 and 255),
0 failures; reset test 0 unknown outputs. Through the kit's OpenROAD flow (`flow/run.py`,
doc/notes/flow.md; run P): 0 routing violations, setup slack +0.805 ns (slow) and hold slack
+0.108 ns (fast) at 200 MHz with a 5 % derate.

### Timing (run P)

Over the seven comparators at code 0 (flash's block runs): decision delay (CLK pin 50 % to THERM
50 %, 20 mV past) at most 0.859 / 1.253 / 0.802 ns at tt / slow / fast; aperture +56 to +71,
+124 to +144 and +43 to +54 ps after the CLK pin's edge. From the ramp, at each THERM and CODE pin
(a kit inverter and 10 fF each): latest settling after a rising CLK edge 1.976 / 2.794 /
1.715 ns, leaving 2.21 ns before the capture edge at slow; earliest change 0.991 / 1.490 /
0.924 ns (the consumer's hold).

### A decision cut short (design review F1)

The bench `unfinished` (benches/unfinished.sp; doc/notes/power-and-latch.md, F1) runs cmp_p50
extracted with its SR latch, the encoder held at that transition and the pins' loads: the
comparator's regeneration time constant from decision times with the normal clock, the latch's
from THERM4's flip times near the boundary with the clock's high phase cut short, and from both
the rate of a THERM bit short of a full level at the capture edge. Run P: comparator 100.6 /
145.2 / 95.8 ps, latch fit 21.4 / 93.0 / 5.1 ps, rate log10 -47.0 / -12.60 / -187.7 a conversion
(tt / slow / fast; rule at most -12), DP and DN never both low, CODE always 4 or 5 at the
capture edges. The SR latch's core is 12 um (it regenerates in 0.085 ns per factor e at ss -40 C)
behind 1/2 um input inverters; set 105.5 ps and reset 144.9 ps at slow (budget 150). With the
deadline at the capture edge less the encoder's 1.04 ns (CODE, not THERM), the same estimate is
1e-7.74 at slow: the stretch row, missed and on `signoff/pending`.

### The outer comparator untrimmed, and the seven trimmed on mismatched dies

`mismatch` (benches/mismatch.sp) at slow, code 0, 40 fixed-seed samples at each temperature (run
P, extracted): mean -28.29 mV and sigma 4.80 mV at -40 C, mean +13.01 mV and sigma 5.47 mV at
105 C, threshold less +150 mV. Over 160 seeds (their first 40 the row's; `signoff sim ...
mismatch --corner slow --samples 160`, 13:19 UTC, on a working copy whose cmp_p150 is run P's,
its SR latch the 6 um core before it) 5.27 and 5.94 mV. The swing of the means over temperature, 41.3 mV, is over
the plan's 30 mV (design review R7).

`make trim-mismatch TRIM_JOBS=7 TRIM_WORKERS=1` (outside CI; signoff/trim_mismatch/
argel_trim_mismatch.toml) on commit fb52a4d, 15:31 to 16:19 UTC: 40 fixed-seed mismatched dies at
slow and 40 at fast, each die's seven comparators searched at all 16 codes in their own block
runs (disjoint parts of the die's draw) and trimmed by the trim search on the die's own partial
model. **78 of the 80 dies finished; two runs failed** and the make exits non-zero (listed, not
re-run): die 40 at slow, where a block run's probe read its latch output at 0.64 V, between its
0.3 and 0.7 VDD marks (the bench stops on an undecided read rather than count it), and die 39 at
fast, where cmp_m100's block run ended before its stops (ngspice's transient stopped early; not
looked into). The summaries over the 39 finished dies of each corner (`benches/trim_summary.py
--dies 39` on the same records; block-run thresholds at the search's codes, less ideal, read to
+-0.5 mV; margin = codes left to the nearer end of -8 .. +7):

| corner | worst trimmed, over the seven (comparator, die) | least margin (comparator) | dies within +-12.5 mV |
|---|---|---|---|
| slow (ss 1.08 V -40 C) | +4.50 mV (cmp_m50, seed 30) | 2 codes (cmp_m150, cmp_p150) | 273 of 273 trims |
| fast (ff 1.32 V 105 C) | +6.13 mV (cmp_m100, seed 11) | 1 code (cmp_m150, cmp_p150) | 273 of 273 trims |

Every finished trim lies within a quarter LSB; at fast the outer two keep one code of range on
their worst die, as on the earlier comparators. The untrimmed errors of cmp_p50 and cmp_p100
correlate by +0.51 (slow) and +0.44 (fast) over the dies, more than independent draws give (about
0.16); not looked into. doc/notes/trim_mismatch.md has the per-comparator table and the earlier
run (commit ae6173f, 80 of 80 dies).

## Corner crossings (outside CI)

`make crossings` (signoff/crossings/argel_crossings.toml) runs each block's shortest bench and
`flash` once at each crossing the ranges allow beyond the three corners. On commit fb52a4d
(run P's circuit), 2026-12-23 15:46 to 16:28 UTC, one ngspice worker, 48.4 CPU-minutes:

| crossing | flash: code faults, worst transition, steps, least range up / down, reach | model: ENOB, model_error (ramp; closed-loop) | block_agreement | other benches | rows missed |
|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, fast passives (bcs) | 0; 5.47 mV; 5.9 to 8.9 mV; +52.5 / -46.4 mV; 24.75 mV (reach bench 24.375) | 3.008 bits; 3.62 / 2.15 mV | 2.13 mV | power 0.520 mW; encoder 0 errors; latch 0 hold errors (reset 139.8 ps); CKI lag 126.1 ps | trim_range_up (52.5 of 54, cmp_p150), trim_reach and reach_margin (24.75 and 24.4 of 26, cmp_m150) |
| ff, 1.08 V, 105 C, bcs | 0; 5.47 mV; 9.4 to 14.1 mV; +82.5 / -72.6 mV; 36.75 mV | 3.002 bits; 2.08 / 1.78 mV | 1.75 mV | power 0.630 mW; 0; 0; 85.3 ps | none |
| ff, 1.32 V, 105 C, slow passives (wcs) | 0; 5.47 mV; 10.9 to 15.6 mV; +91.5 / -80.6 mV; 40.75 mV | 3.010 bits; 3.56 / 2.15 mV | 2.13 mV | power 1.005 mW (the limit, 1.1 mW, is at tt); 0; 0; 63.4 ps | none |

The misses stay on `signoff/pending` (crossing_ss_fast_passives) with their attempts: with fast
(low-resistance) poly the bank's steps at ss -40 C are smallest, so the outer comparators' ranges
and reach fall short there; the largest step at ff 1.32 V 105 C with slow poly, 16.6 mV over its
16 in the earlier sizes, is now met (15.6 mV), so the bank's mix of MOS and poly base has some room
to trade the one against the other; not tried.

## Plan budgets missed or tight

These are the design plan's budgets (targets with margin) and the project's own marks, not the
specification's limits; each stands here with its figure and run.

- The whole of CI took 69.1 CPU-minutes in run P, over the 60 this project holds itself to (on
  `signoff/pending`, ci_cpu; "Run time" below).
- A code fused at 1.2 V and 27 C lies up to 32.9 mV from ideal at 1.32 V and 105 C (design review
  D5; `make supply-table` on the comparators of commit a4c8fa2, 03:10 UTC, datasheet "A fused
  code over supply and temperature"; not run again at these sizes): a gain of the whole
  threshold set, not an offset. Not reduced (on `signoff/pending`, supply_table); the background
  trim (not built yet) addresses it.
- Untrimmed means 41.3 mV apart between -40 and 105 C for cmp_p150 (budget 30 mV, finding R7; run
  P), its nominal thresholds at -7.6 +- 20.7 mV where the plan asked -4 +- 15 mV.
- At their limit or within a few percent in run P: block_agreement 2.50 of 2.5 mV (fast:
  cmp_p150's whole-circuit threshold 2.44 mV inside its block run's), trim_reach 26.5 of 26 mV
  (fast, cmp_p150), unfinished_rate 0.60 decades (slow), the SR latch's reset path 144.9 of its
  150 ps budget (slow).
- CODE settles 2.79 ns after CLK at slow (plan: 2.6 ns), 2.21 ns before the capture edge.
- The SR latch has 22 devices (plan: about 10), and its core 12 um devices: 157 fJ a flip at
  slow, 202 at tt (sr_latch_tb, commit b1b9fd9).
- Power 0.702 mW at tt (run P), 0.53 mW before the cross pairs and the latch core grew: the
  limit is 1.1 mW.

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
`make benches` rewrites benches/siblings_p150.inc (generated from the comparators' netlists by
`benches/argelsim.py siblings`). Outside CI (not run by it): `make
centre` (each comparator's code 0 in the untrimmed window), `make trim-mismatch` (the seven
comparators on 80 mismatched dies, about 5 CPU-hours; TRIM_JOBS and TRIM_WORKERS set how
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
| `benches/` | command benches on `argelsim.py` (which writes their decks) and `modelsim.py` (which runs the model in Icarus): `flash.py`, `reach.py`, `drift.py`, `centre.py`, `trim_mismatch.py`, `model_step.py`, `supply.py`, `logic.py` (with `logic_reset.sv`); `trim_summary.py` (the trim-mismatch summaries); plain decks: `mismatch.sp`, `resolve.sp` (on `outer_block.inc`), `unfinished.sp` (with `unfinished_post.py`), `power.sp`, `trim_dip.sp`, `cmp_<cell>_tb.sp` (on `cmp_tb.inc`), `noise.sp`, `resolve_od.sp` and the block benches `*_tb.sp` |
| `model/` | `argel_model.sv`, the real-number model of the macro; `model_run.sv` and `search_run.sv`, its testers |
| `rtl/` | `trim_search.sv`, the trim search (synthesisable SystemVerilog) |
| `flow/` | the trim search through the kit's OpenROAD-flow-scripts: `run.py`, `config.mk`, `constraint.sdc`, Tcl hooks |
| `meas/` | the measurement code (threshold searches, trim curves, ramp decoding, timing, the model's files, ENOB, noise, the matched lines' wiring balance `wiring.py`, a decision cut short `metastable.py`, the trim-mismatch summaries `trim.py`), tested in `tests/` |
| `signoff/` | `argel.limits.toml` (an equal copy of the locked limits), `argel.toml` (cells and their layouts, benches, the project's own rows, the faults), `cmp_<cell>.toml` (each drawn comparator: DRC, LVS, extraction, its row; cmp_p150's with the layout fault), `common/` (their corners; the extraction-only configuration), `pending`; `reach/`, `centre/`, `crossings/`, `trim_mismatch/`, `model_step/`, `supply/`, `noise/` and `resolve_od/` hold the configurations run outside CI |
| `tests/` | the measurement and bench tests; `cases/` the project's test inputs; `faults/` the planted faults (patches applied to a copy) |
| `doc/` | `design_review.rst` (findings and what covers them), `datasheet.md`, `notes/` (one note a block: sizes, figures, each design failure with its cause and fix), `plots/` (the datasheet's curves and their scripts, the layout pictures) |

## Run time

Run P, the whole `.ci/run`: 15 min 09 s wall, **69.1 CPU-minutes**, on this 8-core machine with
nothing else running: over the 60 this project holds itself to (on `signoff/pending`, ci_cpu).
On a machine of 2 cores the same CPU would take about 35 minutes of wall, and about twice that on
a machine half as fast (not measured), inside CI's 120. Run M3 (commit a4c8fa2) took 57.9; what
grew since: the bench `unfinished` at three corners (about 8 CPU-minutes, new with design review
F1), and flash, whose whole circuit now carries the 22-device SR latches (flash at tt alone 12.9
CPU-minutes against 9.1 in run M3). The same flash at tt took 10.6 CPU-minutes beside other runs
and 12.9 alone, on the same commit's circuit: this machine's CPU time per run moves by some
15 % from run to run, so run P's figure carries that much. Not cut yet: of flash's corner (at tt
alone) the ramp's 260 whole-circuit conversions take about half, the seven block runs a third,
the whole circuit's 43-conversion search the rest, and the rows need each of them.

Each bench alone, `signoff sim` (or the command) at one corner, on this machine, on the circuit of
commit b1b9fd9 (2026-12-23 14:02 to 14:45 UTC, several benches side by side; build/r2) unless a
row names another run. Benches run side by side in CI.

| bench | what it runs | CPU | wall |
|---|---|---|---|
| flash, tt | 7 block runs (16 codes and the timing figures each, one transient a comparator, two workers), the model (the trim search, a fine staircase, the sine: Icarus), the 256-step ramp as 4 transients of 65 conversions (reltol 2e-3), then one transient of 43 conversions searching the seven transitions | 10.6 min (12.9 alone, commit fb52a4d, 15:25 UTC) | 6.4 min (7.9 alone) |
| flash, slow | the same, the ramp at reltol 1e-3 | 13.1 min | 7.7 min |
| flash, fast | the same (commit fb52a4d's circuit, four workers, 14:45 UTC) | 11.8 min | 4.6 min |
| unfinished, tt / slow / fast | the normal clock (a 10-probe search, 7 timed conversions, reltol 1e-4), then the cut clock (a 13-probe bisection to 1 uV and four steps, reltol 1e-6) | 161 / 174 / 153 s | 162 / 176 / 154 s |
| mismatch, slow | 80 runs (40 samples at -40 C, 40 at 105 C), 9 conversions each | 4.8 min | 5.1 min (-j 1) |
| drift, tt | code walk at 27 C, then one search a comparator at 105 C | 2.0 min | 2.3 min |
| flow | the trim search through OpenROAD-flow-scripts, NUM_CORES=2 (run J; unchanged) | 3.3 min | 2.1 min |
| power, tt | 12 conversions of the whole circuit, then the clock stopped low and high | 37 s | 38 s |
| resolve, slow | 10 probes, then 4 timed conversions (reltol 1e-4, 20 ps) | 16 s | 16 s |
| sr_latch_tb, slow | block bench (13:30 UTC, the latch core at 12 um) | 3.2 s | 3 s |
| `signoff run signoff/cmp_m100.toml` (each inner comparator alike) | DRC, LVS, extraction, its bench at three corners (code-0 search and decision time, reltol 3e-4) | 24 s | 25 s |
| `signoff run signoff/cmp_p150.toml` | the same, trim_dip at three corners, the layout fault | 39 s | 39 s |
| `make reach CORNER=fast` (the cmp_m150 fault's own test) | the extractions, 14 block runs of one code each | about 80 s (run M3's 78) | 22 s |

Each bench's `minutes` is set to hold on 2 cores of a machine half as fast as this one, with the
other benches beside it: flash 60 minutes (about 11 to 13 CPU-minutes a corner here), drift 30,
flow 15, the other benches signoff's default of 30 (each under 6 CPU-minutes a run).
