# Comparator: design notes and failures met

The seven comparators (`cells/cmp_*.spice`, each hand-written with its sizing reasons; the
generator of the first cut is gone, design review D7) are StrongARM latches of sg13_lv MOS with a
clocked tail, an unequal input pair that sets the built-in threshold, and a bank of switched
triode NMOS under each input device's source. All seven are drawn by `layout/comparator.py` and
every bench simulates their extractions (failure 18). The figures of failures 1 to 4 come from
closed-loop threshold searches (eleven probes over the ideal transition +-160 mV, the second of two
conversions deciding), run with ngspice outside the project benches on development copies of the
cell before the benches existed; they are schematic figures. Later failures name their runs.

## Failure 1: the width ratio saturated

Cause: with equal integration nodes, the wide device's own drain junction loads its node in
proportion to its width, so its extra current is cancelled by its extra capacitance. Searches at tt
(code 0, 0.15 um units) gave +116 mV at a ratio of 6 and +79 mV at 10.
Fix: a dummy device, off (gate at VSS), on the narrow side's integration node, of width
w_wide - w_narrow, equalises the two nodes. Then the threshold follows the ratio: 2/4 um +109 mV,
2/5 um +151 mV, 2/6 um +170 mV at tt.

## Failure 2: hysteresis through the SR latch's input, and decisions that moved with the time step

Cause: the NAND SR latch's input capacitance depends on its stored state; DP and DN split by 30 to
80 mV at the clock edge before the integration nodes had moved, in the direction of the stored
state. The first conversion after the operating point was therefore random (the latch sits at its
metastable point there), the second depended on the first, and the search's answer moved with the
simulator's time step (40 ps, 10 ps, 2 ps, 0.5 ps gave different thresholds; decisions were not
monotonic in the input over about 10 mV). A 16-code curve looked non-monotonic at three codes.
Fix: two inverters on each output inside the comparator (O1 -> O1B -> DP), so O1 and O2 always see
one equal, state-independent load. After the fix the second and third conversions decide alike, and
40 ps, 20 ps and 10 ps time steps give the same decision at 1 mV resolution (2 ps within 1 mV).

## Failure 3: trim range too small at ss -40 C

Cause: the trim step is about the branch current times the unit's share of the bank resistance. At
ss -40 C the pair's overdrive is low and the triode bank's resistance falls (the colder channel's
higher mobility outweighs its higher threshold), so the step halves. With 0.15/0.52 um units the
+150 mV comparator ranged only +35/-35 mV at ss 1.08 V -40 C (against the 54/46 mV that a die
passing the untrimmed row may need, second review case 1), while fast reached +87/-80 mV.
Fix: units of 0.31/0.52 um. Measured on the generated cell: ss -40 C +57.6/-56.9 mV; tt steps
9.4 to 15.4 mV; fast about 16 mV a step (+123/-115 mV). The steps are wider than the plan's 6 to
10 mV at tt: the rounding error at fast grows to about 8 mV, inside the 12.5 mV row with the
model's 3 mV budget.

## Failure 4 (bench): the search's state lost between probes

Cause: in ngspice's control language, vectors made with `let` belong to the current plot, and
`destroy all` (needed to keep memory flat over 176 transients) removed the search's interval; and
`let dec = q > x` redirects output to a file named x instead of comparing. The first probe of a run
was mis-decided.
Fix: the interval lives in `set` variables (global), kept as integers in units of the last step
(exact; `$&` prints six digits), and comparisons use `gt`.

## Failure 5 (bench): resolve time printed in the wrong unit

Cause: `meas.timing.resolve` returns ns; the first resolve script scaled it by 1e9 again
(1.22e9 ns). Fix: the scaling removed; the figure is 1.22 ns at slow (run: `signoff sim
signoff/argel.toml resolve --corner slow`, before the final sizing was fixed; the README gives the
current figures with their run).

## Failure 6: block runs missed the sibling comparators' kickback

Cause: the seven comparators share VINP and VINN behind the source's 100 ohm. When the tails turn
on, every pair's source node falls from about 0.5 V and pulls both inputs down through the gates;
a block run with one comparator sees one seventh of that dip. Thresholds scale with the pair's
overdrive, so the whole circuit's transitions lay farther from zero than the block runs' by up to
10.6 mV at +-150 mV (first flash run at tt: block +151.95 mV, ramp +162.50 mV at code 0; -148.83
against -159.38 mV at code -1). The stand-in search, working from the block runs, picked codes off
by one, and the worst transition sat at the 12.5 mV limit.
Fix, in the circuit: a MIM capacitor of 0.49 pF from each macro input to VSS (cap_cmim, 18 x 18 um)
takes the kickback charge (100 ohm x 0.5 pF = 50 ps). It cut the sibling effect from 10.6 to about
7 mV only, so the dip is not all of it. Fix, in the bench: each block run carries a small replica of
each sibling's front end (its pair and dummy, tail, banks at code 0 as one device each, the
precharge of its integration nodes, the latch's load as 2.5 fF). Checked against block runs with
the six real siblings and their latches (tt, codes of the ramp): within 1.7 mV (+161.95 against
+160.39, -159.77 against -158.67, +107.73 against +106.02 mV). One lumped replica of summed widths
over-kicked by 40 %, and 6 fF of latch load moved every threshold by -5 mV: the replica is sized as
above and not tuned further. Whole circuit against block runs after the fix (flash at tt, final
sizes): within 2.7 mV for all seven.

## Failure 7: mismatch sigma over budget, trim range short again

Cause: the first mismatch run (slow, 40 samples at -40 and 105 C, pair 2/0.3 um, latch 1/0.13 um)
gave sigma 9.7 and 11.3 mV against the plan's 8 mV; the pair accounts for about 5.9 mV, so the
latch's 1/0.13 um devices (11 mV threshold sigma each) took the rest. With the decoupling and the
replicas, the outer comparator's range at ss -40 C fell to +52.5/-51.5 mV (0.31 um units).
Fix: pair length 0.45 um (narrow device 0.9 um^2), latch cross pairs 1.5/0.2 um, units 0.33 um; the
pair widths re-centred at tt. The README gives the mismatch figures of the final sizes.

## Failure 8 (bench): the search window was too narrow at a corner crossing

Cause: at the crossing ff, 1.08 V, 105 C (run once outside CI, `make crossings`) the trim is at
its strongest (steps up to 27 mV at the extreme codes), and two thresholds lay about 161 mV from
their ideal: cmp_m150 at code +7 and cmp_p150 at code -8. The plan's window of +-160 mV could not
hold them; the search ended at the window's edge and the bench failed (finding R2's check, as
intended), with no figure.
Fix: the search spans +-320 mV in twelve probes (the last step stays 0.156 mV, one probe more
in eleven). The crossing then runs; its figures are in the README.

## Failure 9 (bench): a probe's transient stopped short at fast

Cause: in the first run of `.ci/run` from a fresh clone (2026-12-22 02:23 UTC), one probe of
cmp_p100's search at fast (code -7, 260 mV, the second probe after widening the window) stopped at
0.82 ns with "timestep too small ... node inn", after an operating point that needed gmin stepping;
the measure then failed and the bench failed (the log check caught it; the stale value was not
used). Any small change to the run (20 or 50 ps step, trapezoidal integration, gmin, tolerances,
no MIM) let it pass: a knife-edge numerical failure, not a circuit one.
Fix: a probe whose transient ends before 9.59 ns is run again with a 20 ps step and says so in a
`retry` line; the runner accepts aborted transients only when as many retry lines answer them, so
a retry that fails too fails the bench (tests/test_benches.py). The whole-circuit and resolve
transients have no retry: an abort there fails the bench.

## Failure 10: the carry step short, and trim lines that dipped (design review D3)

Cause: the first cut drove each bank's gate lines from minimum local inverters (0.15/0.3 um). At
the tail's turn-on the units' channels fall with the source nodes and pull the high lines down:
T3B dipped to 0.84 V of 1.08 V at slow, just as the pair decides (design review D3), and the benches
drove the pins from ideal sources. With the pins driven by kit inverters and 10 fF of wire (every
bench now), and larger local inverters not sized in proportion to their units, the lines of the
weight-8 units dipped by another fraction than those of the weight-1 unit, and the carry step
(code -1 to 0, where every line swaps) came out 25 % short of its neighbours.
Fix: per trim bit two inverters inside the comparator (TbB, TbI), each sized 0.3/0.6 um per unit
of its weight, and an NMOS gate decoupling of 2 um^2 (about 30 fF) per unit on every line, so every
high line dips by the same fraction. Schematic block run of cmp_p150 at slow: 9 mV dip with the
decoupling, 45 mV without. Drawn and extracted (bench trim_dip of signoff/cmp_p150.toml, code 0):
8.4 to 11.4 mV at slow, 10.2 to 13.8 mV at tt, 11.4 to 15.4 mV at fast (the weight-1 line dips
most: its inverter is the kit's minimum, not in proportion); the low lines rise by at most 0.5 mV.
The carry ratio is now 0.94 to 1.03 at the three corners (flash's `carry_dev_pct`, row trim_carry).

## Failure 11: block runs away from the whole circuit (design review D2)

Cause: the block runs, from which the model will take its thresholds, lay 4.5 mV from the whole
circuit at fast. Three parts of it were found, one at a time, by block runs against the ramp:
(a) the clock: in the macro the clock driver carries seven comparators' clock gates; a block run
with one comparator and no sibling load on CKI gave a faster clock edge, and the outer threshold
read 3.8 mV lower at slow; (b) lumped sibling replicas (one for the negative thresholds, one for the
positive) lay 0.5 to 0.75 mV farther from the whole circuit at fast than one replica per sibling;
(c) once the six schematic comparators carried the drawn cell's wire loads (X 6 fF, S 16 fF,
TAIL 11 fF), the replicas, which did not, kicked the shared inputs differently: cmp_p150's block
run at fast read +149.0 mV at code +5 where the ramp read +145.3 (4.5 mV with the reading's
0.78 mV; flash at fast, full signoff run of 15:06 UTC).
Fix: every block run carries one replica per sibling, read from that comparator's netlist, with
its tail and integration-node precharge on the real clock driver, 18 fF for the siblings' output
precharge gates, and the sibling's wire loads on the nodes it copies (for the drawn cmp_p150, its
extraction's). cmp_p150's code +5 at fast then read +146.6 mV; the worst distance over the seven
is 2.2 mV at fast with the reading (flash at fast, `signoff sim` 15:27 UTC).

## Failure 12 (bench): a stop that never held, and log lines cut in two

Cause: (a) in one-transient searches, `stop when time = T` alone was missed at slow: the transient
stepped on T, the exact comparison never held, and the run went on to its end with every later
probe read at the wrong time; (b) ngspice's progress note ("Reference value : ...") ends without
a newline, and with stdout and stderr in one file a printed probe line began in the middle of it,
so the parser saw too few probes.
Fix: every stop is also `stop when time ge T`, the stops before it are deleted, and a transient
that ends short of its stop or stops more than 0.11 ns past it prints an ERROR line, which fails
the bench; the two streams go to separate files, and an empty `echo` precedes every printed line.
Tests in tests/test_benches.py read the decks for both.

## Failure 13: the outer comparator's offset on its extraction (untrimmed_outer_mismatch)

Cause: drawn and extracted, cmp_p150's untrimmed threshold at slow missed the row: -57.9 .. -9.4 mV
at -40 C (sigma 10.2) and -26.9 .. +28.1 mV at 105 C (sigma 11.8) against -54 .. +46 mV; on its
schematic the same bench gave sigma 6.5 and 8.2 mV. Each device group's mismatch alone, the rest
off (40 samples at -40 C, mm_ok = 0 on the others): latch 7.3 mV, pair 5.4 mV, bases and poly
resistors 1.2 mV, units 0.8 mV, the rest 0.6 mV on the extraction; latch 6.6 and pair 4.6 mV on
the schematic. The latch's 1.5/0.2 um devices reach the input almost undivided at ss -40 C. The
means lay at -30.5 (-40 C) and +4.5 mV (105 C), centred 9 mV below the window's centre.
Fix, so far: the pair re-centred on the extraction (wide device 5.46 to 6.0 um, dummy 4.0 um;
cmp_m150 mirrored): -48.25 .. +0.25 mV at -40 C and -14.75 .. +40.25 mV at 105 C, 5.75 mV inside
both ends (mismatch bench, 15:40 UTC). Not done: a larger latch, the cure of the sigma, needs the
layout's latch columns redrawn and the seven comparators re-centred; the margin is thin.

## Failure 14 (bench): CI over its time

Cause: `signoff run signoff/argel.toml` took 101 CPU-minutes (6073 s user, full run of 15:06 UTC,
shared in part with other simulations): flash at fast alone 21.6 CPU-minutes (9.5 in seven block
runs, 12.3 in the eight ramp segments), mismatch 12.6.
Fix: reltol 1e-3 for 1e-4 in the block runs, the ramp and the plain decks of the outer block
(mismatch, resolve) and power. Against 1e-4, cmp_p150's 16 thresholds at fast moved by at most
1.25 mV (3e-4: 0.5 mV), a block run took 35 s for 68 s and a ramp segment 44 s for 83 s; the
stated accuracy of the 100 ps step is already 1 mV against 10 ps. The block runs and the ramp share
the setting, and flash's block-to-ramp distance (row block_agreement) read 1.91 and 1.84 mV at tt
and fast with it, 1.78 and 1.97 with 3e-4 (`signoff sim` flash runs, 16:05 to 16:12 UTC); a ramp
at 1e-3 against one at 3e-4 moved one of the seven transitions by one staircase step. mismatch's
search in eight probes (0.5 mV) for nine: 6.0 CPU-minutes for 12.6, its range -49.75 .. +40.25 mV
against -48.25 .. +40.25 with 3e-4. power over 20 conversions for 40 (the activity repeats every
two). The README gives each bench's CPU.

## Failure 15: trim steps coarse and uneven where the die is fast (design review D1)

Cause: the first cut's bank base was 9.1 unit conductances (3/0.33 um), not about 20, so each unit
moved the branch resistance by a share that grew toward the ends of the curve (end steps 1.75 times
the centre ones), and the step, the branch current times a unit's share of the bank resistance,
more than doubled from slow to fast: largest step 20.8 mV at fast and 27.0 mV at the crossing
ff 1.08 V 105 C.
Fix: units of 0.15/0.52 um; a base of about 25 unit conductances, a MOS in triode in parallel with
a p+ poly resistor (the MOS resistance rises with temperature and falls from slow to fast, the
poly's hardly moves with temperature and follows the corner the other way), scaled per comparator
to its branch current. Steps with the drawn cmp_p150 (full signoff run of 15:06 UTC, before the
reltol change): 9.4 to 14.1 mV at tt, 7.1 to 10.6 at slow, 10.0 to 14.9 at fast; carry ratio
0.94 to 1.03; least range over the seven +62.0/-56.0 mV at slow. The README gives the CI run's.

## Failure 16 (bench): the block-to-whole distance read off the staircase

Cause: `.ci/run` from a fresh clone with reltol 1e-3 (16:39 UTC, the run that failed) gave
block_agreement 2.656 mV at slow, over 2.5: cmp_p100 block +98.75 mV, ramp +96.88 mV at code -2,
where the 3e-4 run read +98.44. The ramp reads a transition only to a staircase step (1.5625 mV,
bound +-0.78 mV), and a true transition near a step's edge reads one step either way with the
numerics' spread (about 1 mV between reltol 1e-3 and 1e-4): with the 0.78 mV bound added, the row
had 0.6 to 0.7 mV left for the circuit itself. Going back to 3e-4 costs about 15 CPU-minutes a run,
over CI's budget.
Fix: flash searches each of the seven transitions in the whole circuit once more, closed-loop as
the block runs do (one transient: a warm-up, then five probes a transition over the ramp's reading
+-2 mV, 0.125 mV last step, THERMk read at each stop), and the row holds the block runs against
these, the bound being half the last step. The ramp's own distance is still printed
(block_ramp_error_mv). The search runs over the ramp's reading +-4 mV in six probes, about 43
conversions of the whole circuit a corner. The ramp, which then sets no row finer than its
0.78 mV reading, runs with a largest step of 300 ps (it has no stops) and reltol 2e-3: 32-step
segments at tt and slow gave the same codes as 100 ps and 1e-3, the pins' settling within 25 ps,
in about 40 % less CPU.

## Failure 17 (bench): the resolve time read short

Cause: the resolve bench ran at the outer block's reltol 1e-3 with a 100 ps largest step and read
1.259 ns at slow (run C); resolve against overdrive (make resolve-od, 20:19 UTC), whose deck runs
at reltol 1e-4 with a 20 ps step (within 2 ps of 3e-5), read 1.304 ns at 2 mV: the looser numerics
cut the regeneration short by 45 ps.
Fix: benches/resolve.sp runs at reltol 1e-4 with a 20 ps largest step: 1.2986 ns at slow
(signoff sim, 20:57 UTC; threshold 129.12 mV), in 25 s of CPU instead of 9.5.

## Failure 18: offset sigma over its budget, and six comparators not yet drawn (design review E2)

Cause: drawn and extracted, cmp_p150's offset sigma at ss 1.08 V was 10.4 mV at -40 C and 12.1 mV
at 105 C (40 samples, budget 8 mV, R6); the latch's 1.5/0.2 um cross pairs (0.3 um^2, 7.1 mV
NMOS threshold sigma each) were the largest share (failure 13). The other six comparators were
schematics carrying the drawn cell's wire loads, their pairs mirrored or scaled from it; once
drawn, each threshold moves (cmp_p150 moved 10 to 19 mV on extraction).
Fix:
- Latch cross pairs 3/0.3 um in four fingers (0.9 um^2, three times the area), NMOS and PMOS, in
  every comparator. cmp_p150 extracted, 40 samples a temperature at slow (`signoff sim
  signoff/argel.toml mismatch --corner slow --samples 40`, 23:58 UTC, the pair then 6.0 um):
  sigma 6.72 mV at -40 C and 7.47 mV at 105 C. The decision time at slow grew from 0.99 to
  1.11 ns (cmp_p150_tb, 23:56 UTC; the row allows 1.6).
- The layout script draws all seven from their own device tables (layout/comparator.py); the
  wider latch moves the wings and the bases' resistors outward (44.46 x 21.05 um, 936 um^2 for
  870). Each comparator's wide device was then sized on its extraction so that the midpoint of
  its code-0 thresholds at -40 and 105 C (slow, block runs: `make centre`) sits at ideal - 4 mV,
  the untrimmed window's centre. Four rounds (00:02 to 00:10 UTC): cmp_p150 5.54 um read -3.5 mV,
  where 6.0 um had read +5.3 mV; the negative comparators needed narrower wide devices than their
  positive mirrors (cmp_m150 4.80 um against cmp_p150's 5.52): the drawn cells carry a systematic
  offset of about -7 mV common to all seven (the mirror pairs' midpoints lay 12 to 15 mV apart at
  equal sizes), from the latch's and the output lines' asymmetries in the extraction (CLK couples
  0.27 fF into O2 and 0.17 fF into O1; O1B and O2B load DP and DN unequally by 0.24 fF), which the
  re-centring absorbed and a layout change had not then removed (doc/notes/layout.md; removed
  since: failure 20). cmp_z0's INN device is drawn as four 0.595 um fingers against INP's two of
  1.0 um, and the kit's narrow-width dependence of the two finger widths is its built-in offset
  (-29.6 mV at equal widths): INN is 2.38 um. cmp_m50's dummy is 0.6 um (its fingers at the kit's least, 0.15 um) where wide - narrow
  is 0.58; without a dummy, 2.46 um read 41 mV nearer zero (failure 1 again).
- At fast the outer comparators' thresholds lie farthest out, and with the centre at -4 mV the
  least trim reach was 21.9 mV (cmp_m150, reach at fast, 00:08 UTC; the row asks 25). Their code 0
  sits off the centre toward ideal at fast by the least that leaves 27 mV: cmp_p150 at -6.4 mV,
  cmp_m150 first at +1.9 mV (4.74 um). The crossing ss 1.08 V -40 C with fast passives then gave
  cmp_m150 24.6 mV of reach the other way (make crossings, 00:43 UTC), so its wide device went to
  4.80 um, midpoint -0.4 mV, where its reach is 26.4 mV at fast and 26.5 mV at that crossing (runs
  M3 and the crossings of 02:53 UTC). `make centre` at the final sizes (01:06 UTC): the other five
  within 0.9 mV of -4 mV.
- cmp_p150 at those sizes (mismatch bench, 40 samples a temperature, run of the README): see the
  README's results (rows untrimmed_outer_mismatch, outer_offset_sigma, outer_window_3sigma).

## Failure 19 (bench): the ramp read a transition a step late at slow

Cause: with the 3/0.3 um latch the decision at slow regenerates more slowly, and the ramp's loose
numerics (reltol 2e-3, failure 16) read cmp_m150's transition at -146.88 mV where the closed-loop
search of the whole circuit found -149.31 mV (flash at slow, 00:32 UTC): model_agreement, which
reads the ramp, came to 4.43 of 5 mV, and on the schematic (00:53 UTC) a ramp reading 4 mV off
put the closed-loop search's +-4 mV window beside the transition, and flash failed (no
crossing). The segment holding it, run again by itself in ngspice (01:01 UTC): reltol 1e-3 with
a 100 ps or a 300 ps largest step switched THERM0 one step earlier (between -149.22 and
-147.66 mV, with the closed-loop search), in 60 s of CPU against 43 s at 2e-3.
Fix: the ramp at reltol 1e-3 at the ss corners (slow and the crossing with fast passives), 2e-3
at tt and ff, where it reads within 1.7 mV of the closed-loop searches: at 1e-3 everywhere, run M
of the README (01:07 UTC) had taken 55.8 CPU-minutes when it stopped on failure 6 of the layout
note, before the comparators' own configurations (about 6 more), over CI's 60. The README gives
model_agreement at each corner.

## Failure 20: re-centred again once the drawn lines were symmetric (design review F5)

Cause: the layout's O lines, buffer nodes and latch halves were made mirror images, cmp_z0's pair
two identical devices with its X straps swapped at the axis, every pair row given end dummies
(doc/notes/layout.md, failures 7 and 9), and the merged extractions' wiring put on the
capacitance corner (failure 8 there). At the old widths (commit 6d61e05's layout, `make centre`,
06:15 UTC) every midpoint moved: cmp_m150 +8.25 mV from ideal (target 0), cmp_m100 +4.50,
cmp_m50 +5.62, cmp_z0 -2.25, cmp_p50 +8.25, cmp_p100 +8.62 (targets -4), cmp_p150 +5.50
(target -6): 8 to 13 mV from the targets for the unequal pairs, the offset the drawn lines had
carried (row centred, at most 2 mV: 12.625 mV).
Fix: the wide devices re-sized, the slope of each midpoint read off the first round (27 mV/um for
cmp_m150, 25 for cmp_p150, 56 to 60 for cmp_p50 and cmp_m50):

| comparator | wide device before, um | round 1 (06:18 UTC) | round 2 (06:19 UTC) | kept, um (fingers) | midpoint (06:23 UTC) |
|---|---|---|---|---|---|
| cmp_m150 | 4.80 | 5.00: +2.88 mV | 5.10: +0.12 mV | 5.10 (4 x 1.275) | +0.12 mV (target 0) |
| cmp_m100 | 3.56 | 3.76: -3.88 mV | | 3.76 (4 x 0.94) | -3.88 mV |
| cmp_m50 | 2.58, dummy 0.60 | 2.78, 0.80: -6.38 mV | 2.74, 0.76: -4.12 mV | 2.74 (4 x 0.685), dummy 0.76 | -4.12 mV |
| cmp_z0 | INP 2.0, INN 2.38 | two of 2.2: -2.00 mV | | 2.2 each (4 x 0.55) | -2.38 mV (X straps swapped) |
| cmp_p50 | 2.92, dummy 0.92 | 2.68, 0.68: -5.25 mV | 2.70, 0.68: -4.12 mV | 2.70 (4 x 0.675), dummy 0.68 | -4.12 mV |
| cmp_p100 | 4.04 | 3.72: -3.38 mV | | 3.72 (4 x 0.93) | -3.38 mV |
| cmp_p150 | 5.52 | 5.18: -3.00 mV | 5.06: -6.50 mV | 5.06 (4 x 1.265) | -6.50 mV (target -6) |

The mirror pairs now stand 0.04 um apart (cmp_m150 5.10 against cmp_p150 5.06 um, cmp_m100 3.76
against cmp_p100 3.72, cmp_m50 2.74 against cmp_p50 2.70), where they stood 0.34 to 0.72 um apart
with the old lines. The row centred then reads 1.625 mV (cmp_z0; `make centre`, 06:22 to 06:23 UTC, the working tree
of commit c7b24ae). cmp_z0 cannot be moved by its pair: its two devices are equal, and its code 0
sits at -delta/2 by the bank (at tt -3.69 mV on its own bench, 06:22 UTC, within 5 mV of 0 as
design review F5 asks; -3.62 mV in flash's block run, 06:26 UTC); before its X straps swapped its
midpoint read -2.00 mV (06:18 UTC) and its code 0 at tt -3.31 mV (06:14 UTC). A dummy whose fingers fall under 0.3 um
keeps to 10 nm (cmp_m50 0.76 um for 0.74, cmp_p50 0.68 for 0.70). The outer comparators keep
their points toward ideal (0 and -6 mV): their reach at fast is 29.9 mV (cmp_m150) and 29.4 mV
(cmp_p150) on `make reach CORNER=fast` (06:23 UTC), 26.4 mV before.
At these sizes (commit c7b24ae's circuit; runs of 06:26 to 06:57 UTC) every row of flash at tt,
slow and fast, mismatch, resolve and undecided at slow, drift and power at tt, reach at fast and
each comparator's own configuration is met; the README's figures were then taken from the
whole-CI run. What the wiring's corner moved (cmp_m150's own bench, failure 8 of the layout note):
0.75 mV and 0.017 ns at slow, 1.25 mV and 0.009 ns at fast.

## Failure 21: DP and DN both asserted near balance (design review F1)

Cause: near balance the latch's outputs O1 and O2 fall together to its metastable level before they
split, and that level lay below the first output inverter's switching point at every corner, so
both first inverters rose and both second inverters pulled DP and DN low. The levels (bench
`unfinished`, cmp_p50 extracted, O1, O2, O1B and O2B saved in a copy of its deck; commit 5987091,
`signoff sim` of that copy at 08:00:45 UTC for tt and fast, 08:06:04 UTC for slow, build/probe/base_C;
the post of commit d9c3e85 on its records):

| corner | metastable level (the least of the higher O node, transient 1) | first inverter 0.3/0.6 um switches at (DC) | O1B and O2B together up to | DP and DN together down to | conversions with both low |
|---|---|---|---|---|---|
| tt | 0.556 V | 0.620 V | 0.956 V | 0.045 V (393 ps below half VDD) | 2 |
| slow | 0.502 V | 0.551 V | 0.318 V | 1.030 V | 0 |
| fast | 0.639 V | 0.686 V | 1.105 V | 0.002 V (674 ps) | 4 |

(switching points: DC sweeps of the inverters alone, decks outside the benches in build/probe/dc,
08:06 to 08:40 UTC). At slow the first inverters answered too slowly to reach the second's
switching point in the time the O nodes stayed there; nothing held it. The old stage also read
fast because of this: it started to answer during the O nodes' common fall, both sides at once.

Fix: a first inverter that switches below the metastable level at every corner, with the PMOS
that sets its rising speed kept: NMOS 1.5/0.3 um (two fingers; at L 0.3 um the kit's NMOS has a
lower threshold than at 0.13 um, which gives the slow corner its margin) against PMOS
0.6/0.13 um. It switches at 0.447, 0.474 and 0.514 V at slow, tt and fast, 54, 79 and 125 mV below
the level (and 0.443 against 0.523 V at fs, 0.507 against 0.582 V at sf, 0.420 against 0.498 V at
ff 1.08 V 105 C: the level from the same deck at those corners, 08:48 UTC). The second stage
turned NMOS-heavy, 1/0.13 um against 0.5/0.13 um (the same input capacitance as the old
0.5/1 um): it answers sooner on a rising O1B and wins back the first stage's delay. The loads on
O1 and O2 stay equal and state-independent. Attempts, on the extraction of cmp_p50 with its
output devices edited (the bench's deck as signoff wrote it; one run each, ngspice alone, decks
outside the benches in build/probe, 08:10 to 08:52 UTC; first stage N then P, W/L in um):

| attempt | first stage switches (slow, DC) | DP, DN both low (tt / slow / fast) | decide_10mv at slow (old stage 1.251 ns) | unfinished_rate at slow (log10; old -13.29) |
|---|---|---|---|---|
| first stage's PMOS source on the other O node (pulls up only when O2 - O1 > the PMOS threshold) | by design | 0 / 0 / 0 | 1.447 ns (tt 0.984 for 0.773) | -11.34 |
| second stage's NMOS source on the other side's O1B / O2B | by design | 0 / 0 / - | 1.552 ns | -11.73 |
| 1/0.3, 0.3/0.3 | 0.443 V | - / 0 / - | 1.536 ns | -10.74 |
| 2/0.3, 0.3/0.5 | 0.410 V | - / 0 / - | 1.775 ns | -7.74 |
| 1/0.3, 0.3/0.13 | 0.436 V | 0 / 0 / - | 1.424 ns | -11.23 |
| 2/0.3, 0.6/0.13 | 0.436 V | 0 / 0 / - | 1.366 ns | -11.20 |
| 2/0.13, 0.6/0.13 | 0.497 V (4 mV below) | 0 / 0 / 0 | 1.315 ns | -11.41 |
| the same, second stage 1/0.5 | 0.497 V | 0 / 0 / - | 1.217 ns | -11.59 |
| 1.5/0.3, 0.6/0.13, second stage 1/0.5 (kept) | 0.447 V | 0 / 0 / - | 1.235 ns | -10.81 |
| 1.5/0.25, 0.45/0.13; 1/0.5 | 0.446 V | - / 0 / - | 1.268 ns | -11.01 |
| 2/0.2, 0.45/0.13; 1/0.5 | 0.451 V | - / 0 / - | 1.283 ns | -11.84 |
| kept, drawn: second stage's PMOS 1 um | 0.447 V | - / 0 / - | 1.282 ns | -11.78 |
| kept, drawn: second stage's NMOS 2 um | 0.447 V | - / 0 / - | 1.243 ns | -10.80 |

The two attempts that make DP and DN exclusive by construction cost 0.2 to 0.3 ns: each waits for
the O nodes' difference, not for one node's fall. Weak PMOS in a skewed first stage cost as much.

Drawn and extracted at the kept sizes (the bench `unfinished` as now committed, without the
siblings' front ends; working tree of commit 5987091, `signoff sim signoff/argel.toml unfinished
--corner C --out build/runs/unf_C`, the three corners side by side from 09:02:55 UTC):

| corner | metastable level | O1B and O2B together up to | the higher of DP and DN down to | both low | decide_10mv | tau_comp | tau_latch (fit rms) | unfinished_rate | code_rate |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.551 V | 0.052 V | 1.121 V | 0 | 0.851 ns | 96.4 ps | 26.8 ps (4.9) | -40.8 | -30.3 |
| slow | 0.501 V | 0.021 V | 1.011 V | 0 | 1.261 ns | 157.0 ps | 126.1 ps (10.4) | **-11.17 (missed)** | -7.58 |
| fast | 0.639 V | 0.081 V | 1.237 V | 0 | 0.740 ns | 85.0 ps | 12.9 ps (1.7) | -82.5 | -67.1 |

The rate at slow, the plan's rule (at most 1e-12), is missed with the new stage. The old stage's
-13.29 rested on a latch fit of 97 ps, below the SR latch's own regeneration time constant (0.106
to 0.110 ns at slow, the latch alone: doc/notes/power-and-latch.md, F1) while the old stage's early
answer on both sides fed the latch. With DP and DN exclusive the fitted slope lies at 110 to 145
ps over attempts that differ by a device (the table above: -10.8 to -11.8 for stages of the same
switching point), near the latch's own constant and the fit's spread; none reached -12. What
would reach it is a latch core faster at ss -40 C (the CODE deadline rate, -7.6, is the stretch
row's and missed before as well). Also re-centred: the heavier first stage on O1 and O2 moved
the code-0 midpoints (`make centre`, 09:00:24 UTC, before: cmp_m150 -4.25 mV for target 0,
cmp_m100 -6.88, cmp_p100 -1.38, cmp_p150 -2.75 for -6; row centred 4.25 mV); the wide devices of
the four outer pairs went to cmp_m150 4.94 um (5.10), cmp_m100 3.70 (3.76), cmp_p100 3.66 (3.72),
cmp_p150 4.94 (5.06), their dummies wide - 2 um, and `make centre` (09:01:16 UTC) read midpoints
+0.38, -4.38, -5.25, -2.62, -3.62, -3.88 and -6.38 mV (cmp_m150 to cmp_p150; targets 0, -4 and
-6 for cmp_p150): row centred 1.375 mV. Each comparator's own configuration (`signoff run
signoff/cmp_<cell>.toml`, 09:01:49 to 09:02:45 UTC): SIGNOFF PASS on all seven, decide 0.790 to
0.859 / 1.221 to 1.296 / 0.701 to 0.769 ns at tt / slow / fast (0.68 to 0.72 / 1.18 to 1.24 /
0.55 to 0.58 before), cmp_p150's trim_line_dip 13.37 / 11.16 / 14.76 mV. (These runs and the
unfinished ones above: the working tree of commit 5987091 holding the circuit of commit d9c3e85.)

The whole circuit at these sizes (the same working tree; ARGEL_WORKERS=4, one bench at a time;
build/runs): flash at tt (09:04:58 UTC), slow (09:09:04) and fast (09:13:37) meets every row:
code faults 0 / 0 / 0, trimmed transitions 5.469 / 5.469 / 8.594 mV, ENOB 2.995 / 3.005 / 2.969
bits, model_agreement 2.869 / 2.681 / 3.581 mV, block_agreement 1.125 / 1.625 / 2.125 mV, trim
range up 78.5 / 60.0 / 84.0 and down 69.1 / 53.1 / 73.6 mV, steps 9.1 to 13.4 / 6.4 to 10.1 /
9.6 to 13.6 mV, carry 5.2 / 13.6 / 5.1 %, trim_reach 64.8 / 32.0 / 28.0 mV, monotonic 0; decision
delay at most 0.750 / 1.131 / 0.651 ns, aperture +42 to +52 / +110 to +120 / +24 to +29 ps, THERM
and CODE settled 1.873 / 2.796 / 1.477 ns after the edge (earliest change 0.833 / 1.212 /
0.725 ns); 642 / 752 / 613 CPU-s. resolve at slow (09:18:56) 1.485 ns (rise 1.457, fall 1.485);
power at tt 0.534 mW with all ten pins toggling (idle 0.69 / 0.25 uA, clock low / high); `make
reach CORNER=fast` (09:19:35) 28.375 mV; `make model-step` (09:40:28) steps 9.6 to 13.1 mV. The
planted faults, their patches re-made to apply exactly on these files (line numbers only), each
caught by its own test on a patched copy: cmp_m150_bank_gate, `make reach CORNER=fast` reach
-0.125 mV (09:38:26); cmp_p100_bank_weight, `make model-step` steps 2.85 to 20.65 mV (09:38:58);
layout_unit_gate_via by LVS of cmp_p150 (its configuration's faults check, 09:02).

Mismatch at slow (09:17:36, 40 seeds a temperature): sigma 7.50 mV at -40 C and **9.05 mV at
105 C (row outer_offset_sigma, at most 8: missed)**, errors -44.75 .. -13.75 and -9.75 .. +28.75 mV
(untrimmed_outer_mismatch met), 3 sigma window -48.5 .. +41.6 mV (met). The output stage is not
what moved it: the same 40 seeds with this extraction's output devices edited back (cell and
extraction alike, build/probe/mm_A*, 09:20 to 09:33 UTC) read 7.59 / 9.17 (old first stage), 7.60
/ 9.10 (old second stage) and 7.70 / 9.22 mV (both old). The seeds are: each seed's draws go to
the devices in the extraction's order, which the redrawn cell changed (Magic numbers the devices
by where they lie), so the 40 seeds are 40 other dies. Over 160 seeds (09:25:24, build/runs/
mismatch160_slow) the sigma is 7.03 and 8.08 mV; commit 5987091's cells over the same 160 seeds
(its own extraction, 09:33:02) 6.36 and 7.30 mV, and over its 40 6.67 and 7.38 mV. The 160-seed
estimates carry about 6 % standard error each, so the two differ by 1.3 of their combined
errors at both temperatures (one set of dies); the budget's margin was thin before. The row is
missed at 105 C with 9.05 mV; lowering it is the pair's and the latch's area (failure 18), not
the output stage's.

## Failure 22: the outer comparator's offset sigma over its budget again (design review F5, R6)

Cause: with the output stage of failure 21 on O1 and O2, cmp_p150's offset sigma at slow was
7.50 and 9.05 mV at -40 and 105 C over the row's 40 seeds (7.03 and 8.08 over 160), against 8.
Where it came from, over 160 seeds at 105 C with mismatch on one kind of device at a time
(the extraction's device lines given mm_ok=0 but for those, cell and extraction alike; runs of
11:56 to 12:17 UTC outside the benches): the latch's NMOS cross pair alone 4.91 mV, both cross
pairs 4.84, the input pair and its dummy 5.38, the bank and its base 1.90, none of the
comparator's devices 1.51 (the latch, clock and encoder's own), all but the cross pairs 5.12.
The NMOS cross pair (3/0.3 um, 4.1 mV threshold sigma a device) was as large a share as the
input pair.
Fix: cross pairs 6/0.3 um (1.8 um^2: 2.9 mV NMOS, 1.6 mV PMOS), NMOS and PMOS alike so that the
metastable level stays above the output stage's switch point (0.505 V at slow for 0.501), in
every comparator. Three forms, cmp_p150 over 160 seeds at slow (`signoff sim signoff/argel.toml
mismatch --corner slow --samples 160`, runs ended 13:05 to 13:19 UTC; the first 40 are the row's 40):

| form | O1/O2 wiring (extracted) | sigma -40 / 105 C, 160 seeds | the row's 40 | the comparator's tau at slow (bench unfinished) |
|---|---|---|---|---|
| 3/0.3 um, 4 fingers of 0.75 um (before) | 7.25 fF | 7.03 / 8.08 mV | 7.52 / 9.02 mV | 157 ps |
| 6/0.3 um, the extraction's m edited 4 -> 8 (NMOS and PMOS; not drawn) | 7.25 fF | 6.13 / 6.87 mV | 6.57 / 7.67 mV | 145 ps |
| the same, NMOS only | 7.25 fF | 6.11 / 6.91 mV | 6.56 / 7.77 mV | |
| 6/0.3 um drawn in 8 fingers of 0.75 um | 11.27 fF | 6.10 / 6.71 mV | 4.61 / 4.87 mV | 161 ps |
| 6/0.3 um drawn in 4 fingers of 1.5 um (kept) | 8.13 fF | 5.27 / 5.94 mV | 4.75 / 5.49 mV | 144 ps |

Eight narrow fingers doubled the column and lengthened O1 and O2 by the added width on both
halves (11.3 fF): the comparator regenerated slower than before (161 ps; the rate of design
review F1 at slow fell to 1e-10.5). Four fingers of 1.5 um keep the column's width and add 0.75
um to the cell's height (47.42 x 21.80 um, 1034 um^2), the wiring 8.1 fF. The wider fingers
also match better than the narrow ones at the same area (5.9 against 6.7 mV at 105 C): the
kit's width draws (4 nm a device, not scaled by m) weigh less on 1.5 um.
The wider latch moved every threshold outward by 3 to 8 mV (`make centre`: cmp_m150 -7.6 and
cmp_p150 +1.1 mV from their targets with the eight-finger form); the wide devices were sized
again in rounds of `make centre` from 13:06 to 13:20 UTC (two on the eight-finger form, two on the kept one): cmp_m150 4.76 um (4.94),
cmp_m100 3.60 (3.70), cmp_m50 2.70 with a 0.72 um dummy (2.74, 0.76; a 0.70 um dummy, fingers
of 0.175 um, did not extract as drawn), cmp_p50 2.68 (2.70), cmp_p100 3.58 (3.66), cmp_p150
4.76 (4.94); each end dummy now half its dummy's width (XME had kept the widths of an earlier
round in cmp_m150, cmp_m100, cmp_p100 and cmp_p150; LVS drops it, so nothing had caught it).
`make centre` (13:20:41 UTC) read midpoints -0.25, -3.88, -4.00, -3.00, -4.25, -4.00 and -6.12 mV
(cmp_m150 to cmp_p150): row centred 1.0 mV (cmp_z0, which its pair cannot move). The mirror
pairs then stood within 0.02 um of each other.
The outer two then missed their reach at fast: flash at fast (commit b1b9fd9, 14:27 UTC) read
trim_reach 25.0 mV (cmp_p150) and 25.9 mV (cmp_m150) against 26; the wider latch put their
thresholds at fast further out for the same midpoint at slow. Both wide devices went to 4.72 um,
their midpoints to -7.50 and +1.00 mV (`make centre`, 14:30 UTC; row centred 1.5 mV, its outer
targets moved to these: benches/centre.py): `make reach CORNER=fast` (14:31 UTC) 26.625 mV
(cmp_p150; cmp_m150 27.375), flash at fast (14:45 UTC) 26.5 mV with every row met,
block_agreement at its limit (2.5 mV: cmp_p150's whole-circuit threshold 2.44 mV inside its
block run's, and half the whole-circuit search's 0.125 mV step). cmp_p150's untrimmed window
at slow moves 1.4 mV lower, inside the 12 mV it keeps to each edge of the row's window.

## Sizing summary

As the netlists in cells/ write them (each device's reason beside it there).

| device | size | why |
|---|---|---|
| input pair | narrow 2/0.45 um (2 fingers), wide 2.68 to 4.72/0.45 um (4 fingers); cmp_z0 two identical devices of 2.2/0.45 um (4 fingers each) | L 0.45 um for matching; the ratio sets the threshold, each re-centred on its extraction (failures 18, 20, 21 and 22) |
| dummy | wide - 2 um (cmp_m50 0.72 um, cmp_p50 0.68 um; cmp_z0 none), 0.45 um, off, 4 fingers | equal integration-node capacitance |
| end dummies | one finger at each end of the pair row, as wide as the outermost block's, every terminal on VSS | the row's end fingers have a gate beside them as the inner ones do (design review F5) |
| tail | 4/0.13 um, 4 fingers | TAIL falls in about 50 ps; little drop during integration |
| latch | NMOS and PMOS 6/0.3 um, 4 fingers of 1.5 um | matching (2.9 and 1.6 mV sigma a device): offset sigma within 8 mV extracted (failures 18, 22); 1.5/0.2 and 3/0.3 um were the largest share (failures 13, 22) |
| precharge | four PMOS 1/0.13 um | outputs and integration nodes restored within 1 ns at ss -40 C |
| output buffers | first NMOS 1.5/0.3 um (2 fingers), PMOS 0.6/0.13 um; second NMOS 1/0.13 um, PMOS 0.5/0.13 um (2 fingers each), a side | state-independent load on the latch's outputs; the first switches 54 to 125 mV below the latch's metastable level, so DP and DN are never both asserted (failure 21) |
| bank base | NMOS 0.87 to 1.1/0.52 um (gate at VDD) in parallel with rppd 0.5 x 2.84 to 3.64 um, a side | about 25 unit conductances against 15 units; the MOS and poly mix holds the step within a factor 1.3 from slow to fast; scaled to each comparator's branch current |
| bank units | 15 a side, weights 1, 2, 4, 8 as fingers of 0.15/0.52 um | the trim step and range at every corner |
| trim line drivers | two inverters per bit, 0.3/0.6 um per unit of weight | every line dips by the same fraction (failure 10) |
| trim line decoupling | NMOS gate, 2 um^2 per unit, L = 2 um | dip 9 mV at slow for 45 mV without (failure 10) |
| input decoupling (in `argel`) | cap_cmim 36.5 x 36.5 um a side (about 2 pF) | takes the seven comparators' kickback |
