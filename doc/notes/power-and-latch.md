# Power at worst activity, wire loads, and the SR latch after an unfinished decision

Design review, third table: E1, E3 and E4; fourth review: F1 (the last section, with a new SR
latch). Runs of 2026-12-22/23 (UTC) in build/h1/, by
`signoff sim signoff/argel.toml BENCH --corner C --out build/h1/...` unless said otherwise. The
comparators were being resized and redrawn at the same time, so the figures of runs before and
after 00:11 UTC are on different comparators; each figure names its run.

## E1: power was not measured at the worst activity

Failure: `power` drove the input to +-175 mV, but cmp_m150 at code 0 tripped at -180.4 mV at tt
(run C's trim table), so THERM0 never fell and CODE0 never toggled, while the deck said every
output toggles. Nothing in the deck checked it.

Cause: the drive was chosen from the ideal thresholds (+-150 mV) with 25 mV to spare, not from
the code-0 thresholds, which lie up to about 50 mV outside them (the outer comparator about
+48 mV high at fast, in the mismatched-die run).

Fix: +-250 mV, and the deck counts the pins. It reads each THERM and CODE pin 0.1 ns before each
capture edge (conversions 1 to 11); a pin counts when all its reads are below 10 % or above 90 %
of VDD and it changed at each of the ten measured conversions. It prints `toggled_pins`, and
`power_mw` only when all ten toggled. The pins' waveforms go to pins.txt in the run's folder.

| run (start, UTC) | corner | toggled_pins | power_mw | idle, clock low / high (uA) |
|---|---|---|---|---|
| 23:57:17 (E3 loads in) | tt | 10 | 0.3726 | 0.374 / 0.184 |
| 23:57:17 | slow | 10 | 0.2894 | 0.215 / 0.031 |
| 23:57:17 | fast | 10 | 0.4945 | 2.95 / 3.34 |
| 00:18:34 (seven comparators drawn) | tt | 10 | 0.4216 | 0.698 / 0.176 |
| 00:21:31 | slow | 10 | 0.3307 | 0.481 / 0.025 |
| 00:21:31 | fast | 10 | 0.5541 | 3.32 / 3.32 |

The count was checked on copies of the tt run's deck, run in ngspice outside the benches (build/h1/power_tt_175, not kept):
at +-120 mV (00:02:47) THERM0 and THERM6 changed at 0 of 10 conversions, `toggled_pins = 8`
and no power figure; at the old +-175 mV (00:01:57) all ten toggled on that day's comparators,
so the review's case no longer shows at tt, but the count now holds the deck to its claim.

Waveform read (pins.txt of the tt run of 23:54, before the E3 loads): each of the ten pins
crosses half VDD exactly ten times between 10.5 and 61 ns and reads 0 V and 1.2 V in turn at
each read; no glitch through half VDD; CODE2 dips to -32 mV, the THERM pins overshoot to 1.23 V.

## E3: wire loads on the schematic nets between blocks

Basis: the drawn cmp_p150's extraction (`signoff extract signoff/cmp_p150.toml`, 23:54:22, on
the layout of 23:50). A Metal2 line in a bundle at 0.5 um pitch carries about 0.25 fF/um: T0B
is 13.2 fF on 39.4 um of Metal2 and a 13 um Metal3 drop (4.1 fF to its neighbour T0I, 3.5 fF to
the VDD line above, 2.9 fF to ground). The comparator's latch nodes O1 and O2 are 6.5 fF (4.3
to 4.5 fF in run C's drawing), its buffer outputs O1B and O2B 1.9 and 1.6 fF, its short unnamed
inner nets 0.46 fF, DP and DN inside the cell 0.89 and 0.72 fF.

| net | load | estimate |
|---|---|---|
| sr_latch QI, QBI | 4 fF each | three drains and four gates across the cell, as O1 and O2 |
| sr_latch QBX | 1.5 fF | three drains, as O1B and O2B |
| sr_latch NA, NB | 0.2 fF each | shared diffusion of two one-finger devices |
| sr_latch NO, ND | 0.5 fF each | two-finger stacks joined by a short Metal1 strap |
| DP0..DP6, DN0..DN6 (argel) | 2 fF each | about 8 um side by side to the latch, at 0.25 fF/um; equal |
| TRIMk_b (argel) | 5 fF each | a bundle of four, about 20 um from the macro's edge to the ports |
| CODE0..CODE2 (argel) | 4 fF each | about 40 um alone, as the THERM routes (0.1 fF/um) |

The block runs (argelsim's block deck, outer_block.inc) carry the same DP and DN loads. Not done:
the drawn comparators' own bench (now in the shared comparator bench body) still loads DP and DN
with the kit NAND latch only; its 2 fF a side is not added yet. The block runs' trim pins
keep the bench's 10 fF (the fuse register's wire) without the macro's 5 fF route.

SR latch bench with the loads (sr_latch_tb; before: this note's companion on sr_latch and clkdrv):

| figure | slow, 23:57:17 | fast, 23:57:20 | slow before |
|---|---|---|---|
| set_delay_ps | 132.3 | 59.6 | 132.6 |
| reset_delay_ps | 148.5 | 63.4 | 132.3 |
| flip_ps | 388 | 175 | 290 |
| energy_fj | 48.2 | 71.3 | 41.5 |
| hold_errors (row latch_hold) | 0 | 0 | 0 |

The reset path (RB to QBI to Q) carries QBI's new 4 fF: it keeps 1.5 ps of its 150 ps budget at
slow. A plan budget now tight, not a row.

## E4: the SR latch after a decision cut short

(The bench `undecided` and its row latch_undecided, described here, are replaced by the bench
`unfinished` of F1 below: they could not fail.)

`undecided` (benches/undecided.sp, row latch_undecided, slow): the outer comparator's threshold
by a 20-probe closed-loop search (0.24 uV bracket, reltol 1e-5, 5 ps), then the input at the
threshold + 0.1 uV after a conversion at -50 mV, and - 0.1 uV after one at +50 mV.

| run (start) | threshold | case | DP, DN at the precharge | decided (of 2.62 ns) | q at the next edge |
|---|---|---|---|---|---|
| 00:06:56 | 126.97 mV | +0.1 uV | -0.17 mV, 1.0793 V | 1.972 ns | 1.080 V |
| | | -0.1 uV | -0.03 mV, 1.0800 V | 2.233 ns | 1.080 V |
| 00:18:34 | 124.67 mV | +0.1 uV | -0.79 mV, 1.0766 V | 2.098 ns | 1.080 V |
| | | -0.1 uV | 1.0778 V, -0.49 mV | 2.074 ns | 2.3 uV |

Both runs: no unfinished decision, no undecided output. The row passes, but it does not reach
the race, for two reasons found on copies of the deck run outside the bench (build/h1/e4probe, 00:08, the netlist of the 00:06:56 run):
- The threshold depends on the previous decision by several uV. Searched with every probe after
  a conversion 50 mV below, it lay 13.5 uV under the mixed search's printed 126.970 mV; after one
  50 mV above, 3.2 uV under it: 10.3 uV apart. In the 00:06:56 run the -0.1 uV case therefore
  still decided 1.
- Below a few uV the simulator's numerics decide. Over the last 20 of 32 probes the bracket
  shrank to femtovolts but the decision time stopped growing (2.27 and 2.42 ns in turn, from
  below); from above, decisions at -3.174 and -3.186 uV came late and the opposite way to those
  at -3.189 uV. Two of them were cut short: at CKI falling DP = 1.007 and 1.045 V, DN = 0.340
  and 0.249 V; the comparator finished during the precharge's first 0.3 ns (DN at -0.03 V
  0.3 ns later), and the latch reset to a clean 0 (q = 3 uV at the next edge). DP and DN were
  never low together.

The latch's own race, in a deck of its own outside the benches (build/h1/e4race, slow, 00:15 to 00:17; the sr_latch bench's loads
on Q): SB and RB driven low together for 1 ns by kit inverters, then released, RB earlier by a
skew. While both are low Q is forced to 1.080 V (from 0). After the release it falls back to 0
for skews from +10 to -50 ps (the loaded Q against the unloaded QBX tips the tie), and lands on
1 for -70 ps and more. Between, it hangs: q 2.4 ns after the release (the next capture edge) is
0.129, 0.636 and 0.928 V at -52, -55 and -58 ps, 0.5 ns after it 0.29 to 0.50 V. About 8 ps of
release skew leave THERM short of a full level at the capture edge: the core resolves slowly,
its feedback devices being 0.3 um.

Reading: the NAND latch does race. A tie that releases SB and RB about 55 ps apart leaves THERM
metastable at the capture edge at slow, and a tie otherwise lands on 0 or 1 by the skew, with a
glitch to 1 while both are low; it does not keep the previous THERM, as the datasheet says.
Whether the comparator ever hands the latch such a tie, and how often, the simulation cannot
say: its numerics stop the search some uV from the tie. Proposed (not done here; the latch
was redrawn later, F1): set or reset only when DP and DN differ (SB' = NAND(not DP, DN), RB' = NAND(not DN,
DP): both low then holds), and a bench row on the latch alone released from both-low with a
skew sweep, which the present latch fails.

Bench failure met writing undecided.sp: `compose dv values -50 1e-4 50 -1e-4` made three values
(ngspice read `50 -1e-4` as one expression; warning "upper limit 3 should be 2"), so the second
case ran at +50 mV; and the last `resume` ran nothing, since the last `stop when time ge` stayed
armed, so the second case's measures fell outside the transient. Fix: the offsets as an
expression of the index, and `delete all` before the last resume.

## F1: a decision cut short, and a latch that regenerates fast

Fourth review, F1: the row latch_undecided could not fail, and the latch alone took about 0.77 ns
per factor e to resolve a runt at slow (0.3 um feedback devices against QBI, which carried the
output NAND's 2.5 um gate), against 2.4 ns from the precharge to the capture edge. The plan's
rules (architecture, "Beyond the specification", fourth review): a THERM bit short of a full
level at the capture edge at most once in 1e12 conversions at every corner, estimated from the
comparator's and the latch's regeneration time constants; DP and DN never both asserted.

### The bench `unfinished` (benches/unfinished.sp, benches/unfinished_post.py, meas/metastable.py)

cmp_p50 extracted at code 0 with its SR latch (THERM4); the encoder ones7 with its other inputs
held by kit inverters at the levels of cmp_p50's transition (THERM0..3 high, THERM5, 6 low), so
that CODE is 4 or 5 (its adders see 1 and 0 beside THERM4: a mid-level THERM4 can make pc2 and pc3
read alike, and CODE 2, 3, 6 or 7); each THERM and CODE pin a kit inverter and 10 fF, with the
macro's routes; the real clock driver behind a kit buffer, with the six siblings' gates on CKI
(their tails and integration-node precharge PMOS as one MOS gate of each kind, their output-node
precharge gates as 18 fF); the input through 100 ohm a side with the macro's decoupling and route.
The siblings' front ends themselves (benches/siblings_p50.inc until 09:00 UTC) are no longer
simulated: their kickback on the shared inputs only moved the threshold, which the deck finds
itself (below, "The bench's cost"). One deck, two transients (a new `tran` after the first; the
vectors made before it belong to the first plot, so the values it carries go in `set` variables):

1. The normal clock, reltol 1e-4 and 20 ps (resolve_od.sp's numerics): the threshold from below in
   10 probes (ideal +50 mV +-64 mV, 0.125 mV), then a conversion at threshold - 50 mV and timed
   ones at threshold +1, -1, +3, -3, +10, -10 mV, each after one of the other sign. The post
   times them (meas.timing.resolve: CLK pin 50 % to THERM4 at 90 % / 10 %) and fits
   t = a - tau ln(od), one intercept a direction (the threshold's error of up to 62.5 uV moves
   the two directions oppositely): tau_comp.
2. The CLK pin's high phase cut (a stimulus; `alter @vck[pulse]` between the transients) so that
   the precharge (CKI falling) comes when the +10 mV decision has just reached THERM4 (1.10 ns
   high at slow, 0.70 at tt, 0.57 at fast), reltol 1e-5 and a 20 ps largest step: the boundary
   where THERM4 flips from 0, over threshold -0.2 .. +8 mV in 13 probes (1.0 uV), each probe
   after a conversion at threshold - 50 mV, THERM4 read at the probe's next edge; then the
   input 3, 10, 30 and 100 uV above the boundary, each after such a conversion. Every flip
   time (CLK pin 50 % to THERM4's last entry into its full level) of a probe or step on the side
   where THERM4 flips, 3 to 100 uV from the boundary, goes into the same fit: tau_latch and a.
   Below about 2 uV the points flatten (the numerics' floor: with a 5 ps step the boundary lay
   4 uV from where the 20 ps step put it, and flip times 2 to 5 uV from it differed by 0.14 ns;
   from 10 uV on they agreed within 0.02 ns; old latch, slow, 06:24 UTC); beyond about 200 uV the
   comparator's decision is nearly done at the cut and the flip time falls to the set delay.

The rate (meas.metastable.unfinished_rate; its module text has the algebra). With the cut clock,
THERM is short of a full level at the capture edge t_cap (the next CLK pin edge, 5 ns) for inputs
within d_cut = exp((a - t_cap) / tau_latch) of the boundary. In normal operation the precharge
comes later, at t_pre (CKI falling, from transient 1) instead of t_cut: the comparator regenerates
t_pre - t_cut longer (its imbalance grows by exp((t_pre - t_cut) / tau_comp)) and the latch has
that much less time (its gain falls by exp((t_pre - t_cut) / tau_latch)), so
d_n = d_cut exp((t_pre - t_cut)(1/tau_latch - 1/tau_comp)). With the input spread evenly over the
0.4 V full scale, each of the 7 comparators lands within d_n of its boundary, either side, with
probability 2 d_n / 0.4 V a conversion: rate = 35 d_n per volt. The estimate takes cmp_p50's
latch and comparator for all seven (their decision delays lie within 60 ps of each other, run M3)
and the flip side's window for both sides (on the other side THERM4 came back from its runt
glitch at a fixed time, 1.80 ns at slow with the new latch, the printed return_latest_ns: no hang
there). It is printed as log10 (signoff holds it to at most -12, row unfinished_rate).

Also printed: latest_flip_ns (the latest flip of a probe or step), therm_unsettled_cut (capture
edges with THERM4 at no full level, cut clock), dp_dn_both_low (conversions of either transient
with DP and DN both below half VDD at once; row unfinished_dp_dn), code_wrong (capture edges with
CODE neither 4 nor 5; row unfinished_codes), code_unsettled, and the encoder's delay from THERM4
(encoder_lag_ns: the latest, in transient 1's timed conversions, from THERM4 at its full level to
the last CODE pin at its own) with the same estimate at the capture edge less that delay
(code_rate_log10; below). The deck also records the DUT's O1, O2, O1B and O2B: o_balance_v (the
latch's metastable level: the least value of the higher O node from each conversion's edge to its
precharge, over transient 1, whose last probes lie within 0.125 mV of the threshold),
ob_both_max_v (the highest level O1B and O2B reached together) and dp_dn_upper_min_v (the lowest
the higher of DP and DN went), over both transients.

### The NAND latch and the NOR latch (bench `unfinished`, every corner)

Runs: `signoff sim signoff/argel.toml unfinished --corner C --out build/o4_unf_C` with the NAND
latch (cells/sr_latch.spice of commit 6390161 in the working tree), started 07:35:52 UTC, and
`... --out build/n4_unf_C` with the new one, 07:31:59 UTC; both on the working tree of branch
wt-latch (the bench as committed), three corners side by side.

| corner | latch | latest flip | tau latch (fit rms) | tau comparator | rate (log10 a conversion) | CODE deadline rate | DP, DN both low |
|---|---|---|---|---|---|---|---|
| tt | NAND | 2.571 ns | 135.5 ps (13.4) | 53.6 ps | -21.3 | -19.3 | 2 conversions |
| tt | NOR | 1.408 ns | 26.2 ps (2.7) | 53.5 ps | -48.7 | -38.0 | 2 |
| slow | NAND | 3.890 ns | 292.8 ps (50.7) | 127.0 ps | **-8.51** (missed) | -6.99 | 0 |
| slow | NOR | 2.809 ns | 111.4 ps (6.6) | 127.1 ps | **-12.86** | -8.81 | 0 |
| fast | NAND | 1.737 ns | 62.4 ps (4.7) | 41.9 ps | -33.6 | -30.5 | 4 |
| fast | NOR | 0.984 ns | 8.2 ps (1.8) | 42.7 ps | -133.6 | -109.7 | 3 |

Precharge with the normal clock 2.619 / 2.577 / 2.553 ns after the CLK pin's edge (slow / tt /
fast), with the cut one 1.22 / 0.77 / 0.62 ns (new latch). No THERM4 stood at a mid level at a
capture edge in either transient, and CODE was 4 or 5 at every capture edge (code_wrong 0,
code_unsettled 0), in every run. CPU (signoff sim, /usr/bin/time, three corners side by side):
153, 169 and 153 s (tt, slow, fast; NOR latch), 142, 152 and 138 s (NAND latch). Run again on
commit 48e100d (07:52:09 UTC, `--out build/c_unf_C`): the same figures, 140, 152 and 136 s.

![THERM4's flip time against the distance to the boundary, slow](../plots/unfinished_slow.png)

(doc/plots/unfinished.py from the two slow runs' post.log.)

Reading:
- At slow the new latch meets the rule by a factor 7; the NAND latch misses it by more than three
  decades (about one THERM short of a full level in 3e8 conversions, some 0.6 a second at
  200 MS/s). The NAND latch's flip times bend and scatter: 0.33 ns per factor e from 10 to
  100 uV from the boundary, and points 2.5 and 3 uV from it 0.3 ns apart (the floor); its fit's
  rms is 51 ps.
- The fitted tau depends on where the fit range lies against the latch's regime. With the cut at
  the +3 mV decision time instead (precharge 1.375 ns at slow; run of 07:11:46 UTC, the same
  latch) the points from 30 to 100 uV lay on the bend towards complete decisions (0.17 ns per
  factor e there, 0.09 ns at 2 to 10 uV) and the fit read 149 ps and -11.48. The latch alone
  (a runt on SB from a kit inverter, its width bisected; decks outside the benches, build/x)
  resolves in 0.106 to 0.110 ns per factor e at slow: the bench's 111 ps is not below it.
- At tt and fast the fitted slope (26 and 8 ps) lies below the core's own time constant (the
  latch alone: about 30 ps at tt, 17 ps at fast, from the core's two nodes): THERM reaches its
  full level while the core still resolves, the output stage amplifying its lean. The rate there
  rests on that slope. Taken instead with the core's constant through the latest flip (0.5 uV,
  1.41 and 0.98 ns), it is about 1e-45 at tt and 1e-77 at fast: far inside the rule either way.
- The CODE deadline. A THERM bit that reaches its full level just before the capture edge still
  leaves CODE moving there: from THERM4 the encoder takes up to 1.04 ns at slow (0.64 at tt, 0.45
  at fast) to settle all three pins, and while its carries move, CODE passes codes other than 4
  and 5. The plan's rule counts THERM at the capture edge; with the deadline at the capture edge
  less the encoder's delay, the same estimate gives 1e-8.8 a conversion at slow with the new
  latch (1e-7.0 with the NAND latch): about one conversion in 6e8 with CODE possibly outside the two
  right answers. This latch cannot reach 1e-12 against that deadline: with the same intercept it
  would need about 70 ps per factor e, below what a bare inverter pair reaches at ss -40 C
  (0.088 ns at 6 um); capturing THERM
  (not CODE) at the macro's edge, or the encoder's inputs from registers, would remove it. Not a
  row of the plan: printed, and a stretch row (unfinished_code_rate).

### DP and DN both asserted (met since 09:02 UTC: the comparator's output stage)

What follows was the state before the output stage was changed; the fix and its runs follow it.

dp_dn_both_low is 2 at tt and 3 at fast with the new latch, 2 and 4 with the NAND latch, 0 at slow with
either. Every event with the normal clock lies within 62.5 uV (tt) or 190 uV (fast) of the
threshold (transient 1's last search probes): DP and DN both below half VDD for 0.1 to 0.3 ns
while the comparator decides, down to 0.48 V at tt and 0.23 V at fast (the new latch's runs;
0.46 and 0.09 V with the NAND latch's lighter SB and RB; the NAND latch also had two with the cut clock,
23 ps each). The O nodes fall together below the first
output inverter's switching point before they split, so both buffered outputs fall for a
moment. With the normal clock, about one conversion in 100 at tt and fast does this (7
comparators, 0.2 to 0.4 mV about each threshold: at fast 190 uV above it did and 440 uV did not,
over 0.4 V). It is the comparator's output
stage, which another piece of work is redrawing; not changed here. The latch rides through: both
low force Q high (XPO1 on, XNO2 off) and both core nodes low (SI and RI high); the comparator's
finished decision then holds one input low for more than 1 ns and sets the core; THERM glitches
to 1 for the moment and is settled long before the capture edge (code_wrong 0). Row
unfinished_dp_dn (at most 0) failed at tt and fast.

The fix is the comparator's (doc/notes/comparator.md, failure 21): its first output inverter now
switches 54 to 125 mV below the latch's metastable level (NMOS 1.5/0.3 um against PMOS
0.6/0.13 um), where the old 0.3/0.6 um one switched 47 to 64 mV above it. On the comparators as
they stood before (commit 5987091, a copy of the deck saving O1, O2, O1B, O2B; 08:00:45 and
08:06:04 UTC, build/probe/base_C) and after (the deck as committed, working tree of that commit,
09:02:55 UTC, build/runs/unf_C):

| corner | both low, before / after | metastable level | O1B and O2B together up to, before / after | the higher of DP and DN down to, before / after |
|---|---|---|---|---|
| tt | 2 / 0 | 0.556 / 0.551 V | 0.956 / 0.052 V | 0.045 / 1.121 V |
| slow | 0 / 0 | 0.502 / 0.501 V | 0.318 / 0.021 V | 1.030 / 1.011 V |
| fast | 4 / 0 | 0.639 / 0.639 V | 1.105 / 0.081 V | 0.002 / 1.237 V |

Every other figure of the bench after the fix (the same runs): threshold 54.06 / 37.06 / 73.44 mV
(tt / slow / fast), decide_10mv 0.851 / 1.261 / 0.740 ns, precharge 2.577 / 2.618 / 2.553 ns,
the cut's high phase 0.774 / 1.143 / 0.687 ns, tau_comp 96.4 / 157.0 / 85.0 ps, tau_latch 26.8 /
126.1 / 12.9 ps (fit rms 4.9 / 10.4 / 1.7), latest flip 1.684 / 2.803 / 1.116 ns,
therm_unsettled_cut 0, return_latest 1.684 / 1.888 / 1.093 ns, unfinished_rate_log10 -40.8 /
**-11.17** / -82.5, encoder lag 0.646 / 1.042 / 0.457 ns, code_rate_log10 -30.3 / -7.58 / -67.1,
code_wrong 0, code_unsettled 0, bench_errors 0. Before (same order): unfinished_rate -53.9 /
-13.29 / -133.6 with tau_latch 22.4 / 97.2 / 8.3 ps and tau_comp 53.9 / 133.9 / 42.8 ps.

The rate at slow now misses the plan's rule (1e-12) by about a decade. The old stage answered on
both sides during the O nodes' common fall and fed the latch early; the fitted latch slope then
lay at 97 ps, below this latch's own 0.106 to 0.110 ns at slow. With DP and DN exclusive it lies at
110 to 145 ps over stages that differ by one device (the comparator note's attempts, -10.8 to
-11.8), none at -12: the rule at slow now rests on the latch core, which would need a faster
regeneration at ss -40 C. Row unfinished_rate fails at slow; unfinished_dp_dn is met at every
corner.

### The rate at slow met again: the comparator's latch, the core at 12 um, the bench's numerics

With the output stage (above) the rate at slow read 1e-11.17 with the 4 um core. Attempts, each
with `signoff sim signoff/argel.toml unfinished --corner slow` on the working tree named:

| attempt | comparators (cmp_p50) | SR latch | transient 2 | tau comp | tau latch (fit rms) | rate at slow |
|---|---|---|---|---|---|---|
| output stage (09:02 UTC) | cross pairs 3/0.3 um | NOR core 4 um, inputs 0.3/0.6 um | reltol 1e-5 | 157.0 ps | 126.1 (10.4) ps | -11.17 |
| 1: core 6 um (commit 9a1d4b6) | 3/0.3 um | core 6 um | 1e-5 | 157 ps | 107 ps | -11.79 |
| 2a: cross pairs 6/0.3 um, 8 fingers drawn (ended 13:11 UTC) | O1/O2 11.3 fF | core 6 um | 1e-5 | 161.0 ps | 124.3 (8.7) ps | -10.53 |
| 2b: cross pairs 6/0.3 um, 4 fingers of 1.5 um (ended 13:14 UTC) | O1/O2 8.1 fF | core 6 um | 1e-5 | 144.3 ps | 122.3 (29.7) ps | -11.21 |
| 2c: the same (ended 13:19 UTC) | 8.1 fF | core 6 um | **1e-6** | 144.3 ps | 120.0 (9.6) ps | -11.28 |
| 3a (ended 13:34 UTC) | 8.1 fF | core 12 um, inputs 0.3/0.6 um | 1e-6 | 144.8 ps | 78.1 (7.6) ps | -11.90 |
| 3b (ended 13:38 UTC) | 8.1 fF | core 12 um, series PMOS 6 um, inputs 0.3/0.6 um | 1e-6 | 145.1 ps | 102.3 (2.3) ps | -11.28 |
| 3c (ended 13:38 UTC) | 8.1 fF | core 12 um, inputs 0.6/1.2 um | 1e-6 | 145.1 ps | 88.5 (6.1) ps | -12.30 |
| 3d (ended 13:38 UTC) | 8.1 fF | core 12 um, series PMOS 6 um, inputs 0.6/1.2 um | 1e-6 | 145.1 ps | 96.8 (9.2) ps | -12.42 |
| **3e, kept** (ended 13:42 UTC; again on commit b1b9fd9, 14:06 UTC) | 8.1 fF | core 12 um, inputs 1/2 um | 1e-6 | 145.2 ps | 93.0 (6.1) ps | **-12.60** |

Reading:
- The comparator's cross pairs (for its offset sigma: doc/notes/comparator.md, failure 22) cut
  its time constant only when drawn without lengthening O1 and O2 (2a against 2b).
- The fit's scatter at reltol 1e-5 was the numerics': flip times 28.5 and 30 uV from the
  boundary lay 53 ps apart (2b), 4.5 and 10 uV 10 ps apart where 90 ps was due. At 1e-5 the
  local error is about 10 uV of a node's volt, the size of the distances fitted. At 1e-6 the
  points line up (2c: 111 ps per factor e from 3 to 10 uV, 117 from 10 to 30, 137 from 30 to
  100, 194 beyond, the bend towards complete decisions) for 177 s of CPU at slow against 114.
  Transient 2 now runs at 1e-6; the fit's range stays 3 to 100 uV (a narrower one, 3 to 30 uV,
  would have read 111 ps and -11.59 on 2c: the rule was missed either way).
- The core's own time constant at ss -40 C (its two nodes set a few mV apart by .ic, 1.08 V,
  Q loaded with 35 fF; the critical imbalance bisected to 1e-11 V, then flip times 1e-3 to 1e-9 V
  from it; decks outside the benches, outside the repository, 13:20 to 13:31 UTC): 100.4 ps at 6/6 um
  (feedback NMOS / PMOS and series PMOS) with 4 fF of wire a node, the slope the same to 0.1 ps
  over six decades; 91.8 at 8/8, 86.3 at 10/10, 82.4 at 12/12, 76.9 at 16/16; 96.7 at 6/9 and
  6/12, 95.2 at 10/6, 113 at 4/12; 12/12 with the series PMOS at 6 um 88.5; 12/12 with 6 fF a
  node 84.8 ps. The NMOS sets it, and width still pays: the core's fixed loads (wire, QH, the
  input pull-downs' drains) are a large part of its nodes' capacitance at 6 um.
- A faster core alone did not help (3a): the runt reaches the core through the input inverters,
  and at 0.3/0.6 um against a 12 um series PMOS they tipped it less, so every flip came 0.28 ns
  later for the same input and the intercept lost what the slope won. Stronger input
  inverters restore it (3c, 3e); they load SB and RB (19.9 fF for 16.2), which costs the reset
  path 8 ps (145 ps at slow, budget 150).
- The wire estimate on QC and QCB went from 4 to 6 fF with the wider core (cells/sr_latch.spice):
  the latch is still a schematic with estimated wire loads (design review E3).

The kept latch at every corner (commit b1b9fd9, `--out build/r2/unf_C`, ended 14:04 to 14:06 UTC, three
corners side by side, /usr/bin/time: 161, 174 and 153 CPU-s at tt, slow and fast):

| corner | threshold | decide 10 mV | tau comp | tau latch (fit rms) | latest flip | rate | CODE deadline rate | DP, DN both low; CODE wrong; unsettled | metastable level; O1B, O2B together; higher of DP, DN down to |
|---|---|---|---|---|---|---|---|---|---|
| tt | 53.69 mV | 0.972 ns | 100.6 ps | 21.4 (3.5) ps | 1.640 ns | -47.0 | -33.9 | 0; 0; 0 | 0.579 V; 0.034 V; 1.129 V |
| slow | 36.56 mV | 1.381 ns | 145.2 ps | 93.0 (6.1) ps | 2.808 ns | **-12.60** | -7.74 | 0; 0; 0 | 0.505 V; 0.017 V; 1.017 V |
| fast | 72.44 mV | 0.907 ns | 95.8 ps | 5.1 (1.9) ps | 1.410 ns | -187.7 | -148.8 | 0; 0; 0 | 0.696 V; 0.049 V; 1.247 V |

The sr_latch bench at the kept sizes (`signoff sim signoff/argel.toml sr_latch_tb --corner C`,
commit b1b9fd9, 14:02 UTC): set 65.4 / 105.5 / 46.1 ps, reset 88.6 / 144.9 / 64.1 ps (tt /
slow / fast; budget 150 at slow), energy a flip 202 / 157 / 280 fJ and a repeated decision 30 /
22 / 44 fJ, SB and RB 20.9 / 19.9 / 22.0 fF, leakage 3.8 nA / 0.94 nA / 259 nA, hold errors 0.
The CODE deadline rate at slow, -7.74, stays the stretch row's miss (above).

### The bench's cost

The six siblings' front ends (59 MOS of about 330 in the deck) were there for their kickback on
the shared inputs, which moves the threshold the deck finds by itself; without them (their gates'
load on CKI kept) the same comparators, three corners side by side, `signoff sim` under
/usr/bin/time:

| corner | with (08:52:11 UTC, build/probe/new_C) | without (09:02:55 UTC, build/runs/unf_C) |
|---|---|---|
| CPU | 144.5 / 148.7 / 137.9 s (tt / slow / fast) | 108.6 / 112.6 / 104.7 s (-25 %) |
| threshold | 54.81 / 37.56 / 74.69 mV | 54.06 / 37.06 / 73.44 mV |
| decide_10mv | 0.857 / 1.267 / 0.747 ns | 0.851 / 1.261 / 0.740 ns |
| tau_comp | 96.9 / 157.3 / 84.5 ps | 96.4 / 157.0 / 85.0 ps |
| tau_latch (fit rms) | 28.0 (3.5) / 123.5 (7.4) / 11.8 (2.6) ps | 26.8 (4.9) / 126.1 (10.4) / 12.9 (1.7) ps |
| unfinished_rate_log10 | -39.4 / -11.27 / -89.0 | -40.8 / -11.17 / -82.5 |
| code_rate_log10 | -29.4 / -7.60 / -72.2 | -30.3 / -7.58 / -67.1 |
| dp_dn_both_low, code_wrong, code_unsettled, therm_unsettled_cut | 0, 0, 0, 0 at each | 0, 0, 0, 0 at each |
| metastable level; O1B and O2B together | 0.552 / 0.501 / 0.639 V; 0.052 / 0.020 / 0.080 V | 0.551 / 0.501 / 0.639 V; 0.052 / 0.021 / 0.081 V |

(The "with" runs: the comparators before the outer pairs' re-centring of 09:01 UTC, cmp_p50 the
same, the deck of commit 5987091 with O1, O2, O1B, O2B saved; the post of the working tree on its
records.) The threshold moves by 0.5 to 1.3 mV, the kickback's share; the time constants by the
fit's own spread (1 to 3 ps at tt and fast, 3 ps at slow), the rates with them (their exponent
scales with 1/tau_latch: 0.1 decade at slow, a few decades at tt and fast, where they lie 30 to 70
decades inside the rule). The reset conversions and the two reltols stay: a probe that follows a
probe rather than a reset sees another history (the threshold depends on the previous decision by
several uV, E4), and transient 2's 1e-5 sets the numerics' floor near 1 uV.

### The new latch (cells/sr_latch.spice)

Topology: Q's drivers on the timed paths as before (Q = not(SB and QB): SB sets Q in one stage;
QB = not(RB and QH): RB resets it in two), but QB is now a NAND of its own, fed from the core
through a small inverter (QH), so the node that regenerates carries no output gate. The core is a
NOR pair (QC = not(RI or QCB), QCB = not(SI or QC)) behind two small input inverters (SI = not
SB, RI = not RB): in hold it is two inverters with a series PMOS switch each, and its inputs pull
down with no fight, so the feedback devices can be 4 um and the set/reset devices 1 um. 22
devices (16 before; the plan's budget was about 10).

Sizing attempts (the latch alone, slow, with a runt on SB from a kit inverter and its width
bisected to the critical one: tau per factor e of width; decks outside the benches in build/x,
05:55 to 07:05 UTC; then the bench's first version, whose cut was the +2 mV decision time less
0.35 ns, precharge 1.20 ns at slow):

| attempt | change | tau (latch alone) | set / reset at slow | bench (slow) |
|---|---|---|---|---|
| NAND | NAND core, 0.3 um feedback, output NAND on QBI | 0.75 to 1.04 ns | 132.3 / 148.5 ps | 1e-8.51 (final bench) |
| 1 | the output NAND on the mirror copy QBX instead of QBI (core unloaded) | | 130.6 / **164.1 ps** (missed) | |
| 1b | and 2 um core feedback | 0.15 ns | 126.4 / **154.1 ps** (missed) | |
| 2 | NAND core 2 um, input PMOS 0.5 um, an inverter from the core to the slave | 0.133 ns (2 fF a node), 0.155 ns (4 fF) | 112.0 / **152.1 ps** (missed) | |
| 3 | NOR core 4 um behind 0.3/0.6 um input inverters, output devices 4 um | 0.102 ns (2 fF), 0.110 ns (4 fF) | 102.7 / 128.7 ps | **1e-11.73** (missed): Q 0.54 ns behind the core |
| 4 | QH 0.6/1.2 um, QB's hold devices 2 um, XPO2 2 and 3 um | 0.106 to 0.114 ns | 103.2 / 136.9, 103.8 / 141.6 ps | 1e-12.62, 1e-12.76 |
| final | XPO1, XPD1 5 um, XPO2 2.5 um, no dummy on QC | 0.106 to 0.110 ns | 96.7 / 137.4 ps | **1e-12.86** (final bench) |

Design failures, each with its cause and fix:
1. Attempt 1: reset 164 ps. Cause: the mirror NAND's 2.5 um RB PMOS now raised the output's
   2.5 um gate alone, as the core's 3 um one had. Fix: a core that needs no input PMOS on the
   timed path (attempt 3) and 5 um on RB for QB.
2. Attempt 2: tau 0.13 to 0.16 ns. Cause: the NAND core's pull-down runs through its input
   device and its input PMOS hangs on the node; at ss -40 C a bare pair of inverters regenerates
   in 0.116 and 0.099 ns per factor e at 1 and 2 um, 0.088 ns at 6 um with 3 fF a node (decks
   outside the benches), so the node's every fF counts. Fix: the NOR core, whose input devices are 1 um pull-downs with no
   fight and whose series PMOS sits away from the node.
3. Attempt 3 missed the rate by a factor 2 with tau 0.11 ns. Cause: after the core resolved, Q
   took 0.54 ns more (QH 0.3/0.6 um, 1 um hold devices, XPO2 1 um into Q's 35 fF), and each
   0.11 ns there costs a factor e. Fix: QH 0.6/1.2 um, 2 um hold devices, XPO2 2.5 um (0.22 to
   0.26 ns behind the core); XPO2 loads QB, the reset path's inner node, so XPD1 went to 5 um
   (and XPO1, its mirror on SB, with it).
4. Energy and leakage rose: 121 fJ a flip at tt (59 before), 138 nA at fast (62 before); power
   at tt 0.5175 mW (0.4216, run of 00:18; limit 1.1). Accepted.

The sr_latch bench (`signoff sim signoff/argel.toml sr_latch_tb --corner C`, the new latch,
06:59 UTC; slow again 07:38:56 UTC with the same figures; flip_ps now runs to the last node of the
path that holds Q once the input returns, QB after a set and QH after a reset):

| figure | tt | slow | fast | NAND latch, slow (05:52 UTC) |
|---|---|---|---|---|
| set_delay_ps | 60.5 | 96.7 | 42.9 | 132.3 |
| reset_delay_ps | 84.7 | 137.4 | 61.7 | 148.5 |
| flip_ps | 336.7 | 536.0 | 243.7 | 388.2 (to the far core node) |
| energy_fj (Q flips every conversion) | 120.9 | 97.0 | 154.7 | 48.2 |
| energy_repeat_fj | 16.9 | 12.7 | 23.9 | 0.02 |
| hold_errors (row latch_hold) | 0 | 0 | 0 | 0 |
| cin_sb_ff / cin_rb_ff | 16.90 / 17.06 | 16.27 / 16.23 | 17.96 / 18.14 | 14.05 / 14.23 |
| leak_na | 2.4 | 0.87 | 138 | 0.82 |

The reset path keeps 12.6 ps of its 150 ps at slow (1.5 ps before). A repeated decision now costs
13 fJ: the input inverters and the core's series PMOS gates switch with every decision.

With the new latch (working tree; `signoff sim signoff/argel.toml BENCH --corner C`): resolve
(row resolve_time, slow, 07:38:56 UTC) 1.394 ns (1.443 in run M3); power (tt, 07:38:56 UTC)
0.5175 mW with all ten pins toggling, idle 0.70 / 0.23 uA (clock stopped low / high); `make
resolve-od` at slow (07:39:51 UTC) 1.561 ns at 0.5 mV, tau 121.7 ps; flash at slow (07:41:04 UTC,
alone, 858 CPU-s, 319 s wall): every row met, THERM and CODE settled 2.706 ns after the edge
(2.788 in run M3: 2.29 ns before the capture edge), hold 1.126 ns, decision delay at most
1.091 ns, aperture +89.5 to +104.5 ps, trimmed transitions 3.906 mV, model_agreement 2.619 mV,
ENOB 3.007 bits, trim_reach 32.5 mV, block_agreement 1.875 mV (limit 2.5; 1.13 in run M3, the
cause not looked into).

### Bench failures met writing `unfinished`

1. `option reltol` between a stop and the resume changed nothing (a transient's steps were the same
   for 1e-3 and 1e-6 after the resume): the two numerics need two transients.
2. Vectors made by `let` before the second `tran` were gone after it ("no such vector"): they
   belong to the first transient's plot. Fix: carried in `set` variables (six significant
   digits: the threshold to about 0.1 uV, a fixed centre for transient 2) and made again once
   the second transient has stopped the first time.
3. `compose tsg values -1 1 -1 ...` (the timed conversions' signs) gave zeros: ngspice reads the
   list as expressions. Fix: signs as 0/2 less 1.
4. The first cut rule (the +2 or +3 mV decision time less 0.3 ns) put the precharge before any
   decision within 15 mV at tt and fast (0.62 ns, no flip at all). Fix: the precharge at the
   +10 mV decision time, from the measured decision time and CKI's fall delay.
5. A coarse bisection of the boundary without the reset conversion read 1 at every probe: with the
   clock cut short an input between the threshold and the boundary neither sets nor resets the
   latch, so THERM kept the previous probe's 1. Fix: every probe follows a conversion at
   threshold - 50 mV.
6. A 6 um core (attempt 3's variant) put the boundary past +3 mV with the first cut rule, outside
   that window. Fix: the window to +8 mV, and the 10 mV cut rule keeps the boundary below it.
