# trim_mismatch: the seven comparators trimmed on mismatched dies

Files: `benches/trim_mismatch.py` (bench `trim_mismatch`, one die a run),
`benches/trim_summary.py` (the summary over a corner's dies), `meas/trim.py` (a die's record, the
summary), `tests/test_meas_trim.py`, `signoff/trim_mismatch/argel_trim_mismatch.toml`, `make
trim-mismatch` (outside CI). Design review F3.

## What a run does
One signoff sample is one die, named by its seed. The bench runs the die's seven block runs
(flash's: one comparator extracted with its SR latch, the clock driver, the six siblings' front-end
replicas and the pin loads; 16 codes searched from -8 up, then the decision delay and aperture at
code 0), `--workers` ngspice processes at a time. Block run k first passes over k x 16384 numbers
of the sample's mismatch stream (failure 1), so the seven comparators draw disjoint parts of one
seed's draw. The seven curves and timing figures are the die's model (`meas.model`); the trim
search (`rtl/trim_search.sv`, through `benches/modelsim.py`) runs on it over the 256-step
staircase, as in production, and its seven codes are the die's. For each comparator the bench
prints the trimmed error (the block run's threshold at the search's code, less the ideal), the
code, the code nearest the ideal on the curve, the codes left to the nearer end of -8 .. +7, and
the error at code 0 (untrimmed); it writes them with the curves to `trim_mismatch.json`.

Rows (each at slow and fast, 40 dies): every comparator's trimmed error within +-12.5 mV (the
specification's quarter LSB after production trim, asked of every die); the first,
`trimmed_outer_mismatch`, keeps its name and figure (cmp_p150's) from the bench's first form, which
trimmed cmp_p150 alone; `trim_monotonic_mismatch`: no code of the die's seven curves at which the
threshold fails to fall (R1). The summary (`benches/trim_summary.py OUT --corner C --dies 40`,
printed by `make trim-mismatch` after the runs) gives, for each comparator, its worst trimmed
error and that die, the codes used, the least margin to an end of the range and its die, the
untrimmed range; then the worst die with its worst transition, and the largest correlation of the
untrimmed errors between two comparators over the dies (for independent draws each pair's spreads
by about 1/sqrt(dies - 1) about 0, the largest of 21 pairs of 40 dies typically 0.25 to 0.45; near 1
if the seven shared one). It fails on a sample folder without a record, a garbled record, a count of
dies other than `--dies`, or a trim outside the limit.

## Reading
Each block-run threshold is the midpoint of its search's last interval: 0.25 mV at the first two
codes and at a window searched again (+-0.125 mV), 1 mV at the predicted codes (+-0.5 mV; flash's
are 0.5 mV). The trim search reads a threshold only to a staircase step, 1.5625 mV (its rule: half
the local step plus half a staircase step), so the coarser step leaves its codes alone: on the two
dies below at fast, the 0.5 mV and the 1 mV steps gave the same 14 codes, and curves within
0.75 mV (the two readings together). The errors printed are block-run figures: the whole circuit
adds its distance from the block runs (flash's `block_agreement`, at most 1.63 mV in run M3).

## Cost
On this machine, shared with three other workers' runs; `/usr/bin/time -v` of `signoff sim
signoff/trim_mismatch/argel_trim_mismatch.toml trim_mismatch --corner C --samples 2 -j 1`, two
workers a die:

| run (UTC, working tree on commit 6390161) | dies | user CPU | a die |
|---|---|---|---|
| fast, 0.5 mV predicted step (flash's), 05:57 to 06:02 | 2 | 491.9 s | 4.10 min |
| fast, 1 mV predicted step, 06:07 to 06:11 | 2 | 486.9 s | 4.06 min |
| slow, 1 mV predicted step, 06:14 to 06:19 | 2 | 520.2 s | 4.34 min |

A block run is 87 conversions with flash's step and 73 with the 1 mV step (75 and 61 probes, 11
timing conversions, the warm-up), 8572 and 7225 time points; the two side by side on one deck of
cmp_m150 (06:13 UTC): 42.2 and 37.4 s of CPU. The first two rows ran under different loads from the
other workers, which moves a run's CPU by 10 to 20 %: the paired run is the measure of the step.
Parsing and the operating point take 1.5 s of a block run, the draw skip 0.3 s at most. Tried on
the 196 predicted codes of these runs and not taken: a +-2 mV window (18 % of codes then fall
outside it and are searched again: more probes), a prediction that repeats the last step of the
same carry length (2 % fewer probes), two probes a window (more codes searched again: more
probes in the mean). The timing
figures (11 conversions) stay: the model needs them.

80 dies take about 80 x 4.2 = 340 CPU-minutes. `make trim-mismatch TRIM_JOBS=J TRIM_WORKERS=W`
runs J dies at once with W ngspice processes each: at most J x W processes. A die's seven block
runs take 4 rounds at W = 2 (one slot idle in the last) and 7 at W = 1 (none idle), so on 8 free
cores J = 8, W = 1 is the fastest, about 45 minutes of wall for the 80.

## Failures met
1. Seven block runs of one seed drew the same mismatch. Cause: ngspice draws the kit's agauss
   numbers one at a time in the order of the deck's lines, and the seven block decks put the same
   count of kit devices, in the same order, before and inside their comparator (clock buffer and
   driver, six replicas of one size each, the trim drivers; the extractions share one device
   order): on the expanded decks of sample 1 at fast (`listing e`, 05:50 UTC), every one of the 49
   comparator MOS read off the listing drew the same normalised number in cmp_m150's block run as
   in cmp_p150's (47 the same threshold shift, the pair's two, of other sizes, scaled). A die would
   have been one comparator's mismatch seven times over, and its worst transition that of seven
   correlated comparators. A block deck takes 4414 draws (its comparator 1326 of them): a probe
   resistor's draw after the deck, looked up in a stream of 6000 single draws. Fix:
   `argelsim.draw_skip`, ground-to-ground resistors of value 1 + 0 x (a sum of agauss terms) before
   the deck's first device: block run k takes draws 16384 k to 16384 k + 4413, as seven
   comparators of one netlist would; with it no comparator MOS shares its draw with another's (0 of
   55). Not used: a second `.option seed` after the header's (ngspice keeps the first), and agauss
   in a `.param` (it takes no number). flash, and every bench in CI, pass no skip: their decks are
   unchanged.
2. Commit fb52a4d, slow, die 40: a block run's probe read its comparator's latch output at
   0.64 V (0.59 VDD) at the read time, and the bench stopped ('q ... is undecided'). Cause: a
   probe landed close enough to the threshold that the decision was still short of a level
   when read; the bench refuses an undecided read rather than count it as either side. Not
   fixed: the die is listed as not finished (a second read later in the same conversion, or the
   probe moved by half a step, would settle it).
3. Commit fb52a4d, fast, die 39: cmp_m100's block run printed 'the transient ended before its
   stop' from 83.7 ns on; ngspice's transient ended early. Not looked into; the die is listed as
   not finished.


## Trial on the comparators of commit 882c260 (5 dies a corner)
`make trim-mismatch TRIM_SAMPLES=5` on commit 882c260, 06:22 to
06:43 UTC, one die at a time with two workers: exit 0, 2200 s user and 20 s system for the 10
dies (3.7 CPU-minutes a die, under a lighter load than the rows of the cost table). Every trim
within +-12.5 mV; no curve fails to fall. From the summary (errors within +-0.5 mV of reading):

| | slow (ss 1.08 V -40 C) | fast (ff 1.32 V 105 C) |
|---|---|---|
| worst trimmed error, its comparator and die | +4.125 mV, cmp_z0, seed 2 | +6.375 mV, cmp_m100, seed 3 |
| codes used, cmp_m150 .. cmp_p150 | +1..+4, +1..+3, -1..+1, -3..0, -2..0, -3..-1, -4 | -7..-5, -6..-4, -4..-3, 0..+2, +2..+4, +3..+4, +4..+5 |
| least code margin | 3 (cmp_m150, seed 2) | 1 (cmp_m150, seed 5: code -7) |
| untrimmed errors | -32.1 (cmp_p150) .. +24.6 mV (cmp_m150) | -72.4 (cmp_m150) .. +56.9 mV (cmp_p150) |

The search's code is the nearest on the curve in 68 of the 70 trims; at fast, cmp_m100 of seed 3
took -6 (+6.375 mV) where -5 lies at -6.0 mV, and of seed 5 -5 (+6.0) where -4 lies at -5.875:
both within the search's rule (half the local step, 12.4 and 11.9 mV, plus half a staircase step),
near-ties that the staircase's 1.5625 mV reading cannot split. At fast the
outer comparators use the range's ends most: cmp_m150 reached code -7 once in five dies. The
correlation figure means nothing at five dies (each pair's r spreads by 0.5 there).

## The run on commit fb52a4d (6/0.3 um cross pairs, 12 um SR latch core)
`make trim-mismatch TRIM_JOBS=7 TRIM_WORKERS=1` on a clone of commit fb52a4d, nothing else on
the machine for most of it (a one-worker `make crossings` beside it), 15:31 to 16:19 UTC: exit 2;
18277 s user and 118 s system (306.6 CPU-minutes, 3.9 a finished die), 47 min of wall. A run
started on commit b1b9fd9 (14:02 UTC) was stopped after about 20 dies, when the outer
comparators' wide devices changed (doc/notes/comparator.md, failure 22); nothing of it is used.

Two of the 80 dies did not finish (failures 2 and 3 above), so every row of the configuration
reads "not measured" and the make fails. The summaries over the 39 finished dies of each
corner, `benches/trim_summary.py OUT --corner C --dies 39` on the same records (their folders
linked into one outside the tree, the failed die left out):

```
# trim on mismatched dies, corner slow: 39 dies; block-run thresholds at the trim search's codes, less ideal (+-0.5 mV reading); margin = codes left to the nearer end of -8 .. +7
# cell      worst trimmed (die)  codes used  least margin (die)  untrimmed range        within +-12.5 mV
# cmp_m150   +3.750 mV ( 28)   +1 ..  +5       2 (  8)        +9.12 ..  +36.62 mV   39 of 39
# cmp_m100   -3.625 mV ( 13)   -1 ..  +4       3 ( 19)        -5.38 ..  +29.12 mV   39 of 39
# cmp_m50    +4.500 mV ( 30)   -2 ..  +3       4 ( 35)       -10.38 ..  +24.62 mV   39 of 39
# cmp_z0     +4.500 mV ( 31)   -3 ..  +1       5 ( 38)       -15.62 ..  +10.88 mV   39 of 39
# cmp_p50    +3.750 mV (  8)   -3 ..  -1       5 (  8)       -24.62 ..   -5.38 mV   39 of 39
# cmp_p100   +4.125 mV ( 13)   -4 ..  +0       4 (  7)       -31.12 ..   -0.62 mV   39 of 39
# cmp_p150   +3.875 mV (  3)   -6 ..  -2       2 ( 36)       -40.62 ..  -15.12 mV   39 of 39
# worst die: seed 30, its worst transition cmp_m50 +4.500 mV from ideal
# untrimmed errors, largest correlation between two comparators over the dies: +0.51 (cmp_p50, cmp_p100)
```

```
# trim on mismatched dies, corner fast: 39 dies; block-run thresholds at the trim search's codes, less ideal (+-0.5 mV reading); margin = codes left to the nearer end of -8 .. +7
# cell      worst trimmed (die)  codes used  least margin (die)  untrimmed range        within +-12.5 mV
# cmp_m150   +5.750 mV (  9)   -7 ..  -4       1 (  9)       -69.62 ..  -43.62 mV   39 of 39
# cmp_m100   +6.125 mV ( 11)   -6 ..  -3       2 ( 11)       -60.12 ..  -28.38 mV   39 of 39
# cmp_m50    -5.375 mV ( 23)   -5 ..  -2       3 ( 10)       -50.62 ..  -15.88 mV   39 of 39
# cmp_z0     -5.375 mV ( 13)   -2 ..  +1       6 ( 28)       -16.88 ..  +14.88 mV   39 of 39
# cmp_p50    -5.250 mV (  4)   +1 ..  +3       4 (  4)        +8.62 ..  +35.12 mV   39 of 39
# cmp_p100   +5.750 mV ( 40)   +2 ..  +5       2 (  1)       +21.12 ..  +56.88 mV   39 of 39
# cmp_p150   +5.625 mV ( 28)   +4 ..  +6       1 (  2)       +36.88 ..  +64.62 mV   39 of 39
# worst die: seed 11, its worst transition cmp_m100 +6.125 mV from ideal
# untrimmed errors, largest correlation between two comparators over the dies: +0.44 (cmp_p50, cmp_p100)
```

Every finished trim (546) within +-12.5 mV; worst 4.50 mV at slow, 6.13 mV at fast (6.875 on
the earlier comparators). At fast cmp_m150 and cmp_p150 keep one code of range on their worst
die, as before. The untrimmed errors of cmp_p50 and cmp_p100 correlate by +0.51 and +0.44 over
the dies, where independent draws give about 0.16 (0.20 and 0.27 on commit ae6173f): not looked
into; the skip of draws between a die's block runs (failure 1) is the first place to look. The
sigmas were not computed for this run; trim_reach's bound keeps the 8.63 mV of the run below.

## The full run on commit ae6173f: 40 dies at slow and 40 at fast
`make trim-mismatch TRIM_JOBS=5 TRIM_WORKERS=1` on commit ae6173f (the seven comparators drawn
symmetric and re-centred, the SR latch of that commit, the one before the NOR-core latch; its
worktree alone, beside other runs on the machine), 07:06 to 08:02 UTC: exit 0; 15967 s user and
111 s system (268 CPU-minutes, 3.35 a die), 55 min of wall. Every one of the 560 trims within
+-12.5 mV (rows trimmed_*_mismatch met at both corners); no curve fails to fall
(trim_monotonic_mismatch 0). The summaries, as `make trim-mismatch` prints them (block-run
thresholds at the search's codes, less ideal, read to +-0.5 mV; margin = codes left to the nearer
end of -8 .. +7; the die by its seed):

| corner | cell | worst trimmed (die) | codes used | least margin (die) | untrimmed range | sigma untrimmed / trimmed |
|---|---|---|---|---|---|---|
| slow | cmp_m150 | +5.125 mV (32) | +0 .. +5 | 2 (30) | +1.62 .. +36.62 mV | 7.53 / 2.06 mV |
| slow | cmp_m100 | +5.000 mV (10) | +0 .. +3 | 4 (6) | -3.12 .. +27.12 mV | 6.35 / 2.16 mV |
| slow | cmp_m50 | +4.000 mV (19) | -1 .. +3 | 4 (8) | -9.38 .. +23.88 mV | 7.88 / 2.11 mV |
| slow | cmp_z0 | +4.500 mV (19) | -3 .. +3 | 4 (25) | -19.62 .. +19.12 mV | 7.96 / 2.38 mV |
| slow | cmp_p50 | +5.000 mV (21) | -4 .. +0 | 4 (18) | -24.62 .. +0.38 mV | 6.30 / 2.09 mV |
| slow | cmp_p100 | +4.375 mV (3) | -4 .. -1 | 4 (2) | -31.88 .. -3.38 mV | 7.19 / 2.02 mV |
| slow | cmp_p150 | +3.750 mV (14) | -5 .. -1 | 3 (5) | -39.38 .. -9.62 mV | 7.02 / 1.98 mV |
| fast | cmp_m150 | +6.125 mV (22) | -7 .. -4 | 1 (17) | -77.88 .. -42.62 mV | 7.27 / 3.53 mV |
| fast | cmp_m100 | +6.750 mV (27) | -6 .. -3 | 2 (21) | -66.62 .. -35.62 mV | 6.95 / 3.74 mV |
| fast | cmp_m50 | +6.000 mV (40) | -5 .. -2 | 3 (10) | -54.38 .. -16.12 mV | 8.63 / 2.97 mV |
| fast | cmp_z0 | -5.375 mV (27) | -2 .. +1 | 6 (2) | -21.12 .. +14.62 mV | 7.95 / 3.23 mV |
| fast | cmp_p50 | +5.875 mV (3) | +1 .. +3 | 4 (1) | +11.38 .. +37.62 mV | 7.14 / 3.05 mV |
| fast | cmp_p100 | +6.875 mV (26) | +2 .. +5 | 2 (33) | +22.38 .. +51.38 mV | 7.71 / 3.66 mV |
| fast | cmp_p150 | +6.375 mV (9) | +3 .. +6 | 1 (20) | +37.62 .. +65.62 mV | 7.13 / 3.35 mV |

Worst die: at slow seed 32 (cmp_m150, +5.125 mV), at fast seed 26 (cmp_p100, +6.875 mV). The
largest correlation of the untrimmed errors between two comparators: -0.20 (cmp_m150, cmp_p100)
at slow, +0.27 (cmp_z0, cmp_p100) at fast, as independent draws give. The sigmas (sample standard
deviations over the 40 dies, a script outside the project on the runs' trim_mismatch.json) are
point estimates on 40 samples (about +-11 % each); the largest, 8.63 mV (cmp_m50 at fast), sets
the own row trim_reach's bound at three times it (26 mV).

What it shows: the trim yield holds for all seven with the worst die 6.875 mV from ideal after
trim, but at fast the two outer comparators keep one code of range on their worst die (cmp_m150
at -7, cmp_p150 at +6): a die about one step further off would use the end code, and one two
steps further would not trim within the rounding. That is the margin trim_reach (29 mV at fast on
these comparators) states in millivolts.
