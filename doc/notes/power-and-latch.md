# Power at worst activity, wire loads, and the SR latch after an unfinished decision

Design review, third table: E1, E3 and E4. Runs of 2026-12-22/23 (UTC) in build/h1/, by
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
with the kit NAND latch only; its 2 fF a side is for the lead to add. The block runs' trim pins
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
say: its numerics stop the search some uV from the tie. Proposed (not done; the latch is the
lead's): set or reset only when DP and DN differ (SB' = NAND(not DP, DN), RB' = NAND(not DN,
DP): both low then holds), and a bench row on the latch alone released from both-low with a
skew sweep, which the present latch fails.

Bench failure met writing undecided.sp: `compose dv values -50 1e-4 50 -1e-4` made three values
(ngspice read `50 -1e-4` as one expression; warning "upper limit 3 should be 2"), so the second
case ran at +50 mV; and the last `resume` ran nothing, since the last `stop when time ge` stayed
armed, so the second case's measures fell outside the transient. Fix: the offsets as an
expression of the index, and `delete all` before the last resume.
