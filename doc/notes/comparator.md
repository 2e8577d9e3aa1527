# Comparator: design notes and failures met

The seven comparators (`cells/gen_cmp.py` writes them from one template) are StrongARM latches
of sg13_lv MOS with a clocked tail, an unequal input pair that sets the built-in threshold, and a
bank of switched triode NMOS under each input device's source. The figures below come from
closed-loop threshold searches (eleven probes over the ideal transition +-160 mV, the second of two
conversions deciding), run with ngspice outside the project benches on development copies of the cell before the
benches existed, unless a bench is named. They are schematic figures.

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

## Sizing summary

| device | size | why |
|---|---|---|
| input pair | narrow 2/0.45 um, wide 2.64 to 5.02/0.45 um | L 0.45 um for matching; ratio sets the threshold |
| dummy | w_wide - 2 um, 0.45 um, off | equal integration-node capacitance |
| tail | 4/0.13 um | TAIL falls in about 50 ps; little drop during integration |
| latch | NMOS and PMOS 1.5/0.2 um | matching (7 and 4 mV sigma); small against the integration nodes |
| precharge | four PMOS 1/0.13 um | outputs and integration nodes restored within 1 ns at ss -40 C |
| output buffers | 0.3/0.6 um then 0.5/1 um a side | state-independent load on the latch's outputs |
| bank base | 3/0.52 um a side, always on | about 20 units: a unit is a few percent of a branch |
| bank units | 15 a side, 0.33/0.52 um, separate instances | the trim step and range at ss -40 C; independent mismatch |
| input decoupling (in `argel`) | cap_cmim 18 x 18 um a side | takes the seven comparators' kickback |
| local inverters | 0.15/0.3 um | static drive of the INN bank by ~u |
