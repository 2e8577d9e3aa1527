# trim_search: the trim search in SystemVerilog, and its bench

Files: `rtl/trim_search.sv` (the search), `model/search_run.sv` (the tester: model, search,
staircase; prints `codes ...` and `conversions N` for `flash` and for this bench),
`benches/logic.py` (bench `logic`), `benches/logic_reset.sv` (the reset test),
`tests/cases/search/*.params` (the cases), `tests/faults/trim_search_rounding_signed.patch` (the
planted logic fault), `tests/test_logic.py` (the bench's own code).

## The rule
Successive approximation on u = C + 8 (C the two's-complement code on the pins; a positive code
lowers the threshold), MSB first, the seven comparators in parallel, one pass per trial. A pass
counts, over 256 consecutive conversions, ones below the comparator's ideal step m = 32(k + 1)
and zeros at or above it: d = ones - zeros. For a monotonic comparator whose first one is at step
j, d = m - j, the trial threshold's distance below ideal in staircase steps (1.5625 mV), to half a
step. d > 0: the code is too high, drop the bit; d <= 0: keep it. There is no bias. At the end the
bracketing codes u (last kept trial) and u + 1 (last dropped trial) both have a measured d, kept
per comparator (dk, dd), and the search returns the one with the smaller |d| (design review R3).
A tie keeps u: both are then within half the step plus half a staircase step, which is the
bound that the cases apply.

Why u and u + 1 are trials: the trial at u's lowest one bit had all lower bits zero, so it was u
itself, and every later trial was dropped; the trial at u's lowest zero bit had the bits below it
zero, so it was u + 1, and every later one was kept.

## Edge cases (settled)
- u = 15: no u + 1 was tried, and none exists: 15 stands (code +7).
- u = 0 (every bit dropped): code -8 was never tried. Letting it stand would be off by up to a
  whole step when the ideal lies nearer u = 1 (case `ends`, comparator 1: 8.4 mV against 3.6 mV
  with a 12 mV step). Chosen: one extra pass, only when some comparator ends at u = 0, measuring d
  at u = 0 for those comparators (the others already hold their final codes); then the nearer of
  u = 0 and u = 1 by the same rule. If the ideal lies above t(-8), d(0) > 0 too and u = 0 is still
  the nearer. Cost: 260 conversions, only for such a die.

## Pass timing and the conversion count
THERM of conversion n is captured at edge n + 1 (register therm_q), paired with that
conversion's index (stair registered twice), and counted at edge n + 2. When the trim register
changes at edge E, conversion E decides at its aperture (14 to 114 ps after the CLK pin at the
three corners) while the new code leaves the register and settles on the trim lines: it may see
either code, so it is skipped. Conversion E + 1 starts 5 ns later; the trim lines recover within
about 0.4 ns (design review D3), so it sees the new code. The slot at E + 1 (conversion E - 1, the
old trial's code) is skipped too, as the pipeline brings it after the trial changed. Slots 2..257
count conversions E + 1 .. E + 256; slot 258 decides and writes the next trial. A pass is 259
conversions.

Conversions from the edge that sees start to the edge that raises done: **1037** (4 passes and a
rounding edge), **1297** with the extra pass at u = 0 (both measured by the tester on every case;
row trim_settle: at most 4096).

A staircase may start anywhere: any 256 consecutive conversions of a staircase that steps by one
and wraps 255 -> 0 hold every index once. One consequence, found with a trial mutant: over a
whole cycle d = t + b - 1 summed over the conversions (t the decision, b "below ideal") is
(ones) + m - 256, whatever index each decision is paired with. So the pairing's latency, and the
number of skipped conversions on the model (whose code at the decision instant is already the new
one whenever ta > 0), do not change d on this staircase: the bench cannot see a slip in either,
and on this staircase such a slip does no harm. The pairing matters for a tester whose staircase
does not step by one; the architecture's latency rule is kept for that reason.

## Reset
rst_n clears every register at once (asynchronous), through a two-flop synchroniser whose output
is the flip-flops' clear, so release reaches them two clock edges later on an edge. Reset values:
trim 0 (code 0 on all seven, the untrimmed converter), busy 0, done 0. start is a level sampled
while idle or done; held high, a new search begins at the edge after done. start while busy is
ignored.

## The cases (tests/cases/search, all from the model's parameter format)
| case | starts | what it covers |
|---|---|---|
| step5 | 0, 137 | 5 mV steps; offsets where a 2.5-step bias or an ideal step one low picks the farther code (f = 0.3), where truncation or an ideal step one high does (f = 0.75, 0.8); the carry pair -1/0 |
| step11 | 0, 91 | 11 mV steps, slow-corner timing; f = 0.61 and 0.63, where truncation and a 2.5-step bias both miss |
| step15 | 0, 255 | 15 mV steps (R3's fast-corner case), fast-corner timing; f 0.2 to 0.85 |
| uneven | 60 | local step unlike its neighbours (5 between 15s, coarse ends as the bank gives); one comparator with zero aperture |
| ends | 0, 200 | codes -8 and +7 needed: u = 0 staying (f 0.3), u = 0 moved to -7 by the extra pass (f 0.7), the ideal above t(-8), u = 14 rounding up to +7, u = 15 standing with the ideal below t(7) |

Each case passes when every chosen code's threshold lies within half the local step (the pair
that brackets the ideal) plus 0.78125 mV (half a staircase step) of ideal; beyond an end of the
curve, within the end code's own distance plus 0.78125 mV. The bench refuses a curve that does
not fall.

What the bench was seen to catch (trial mutants of the RTL, run with `benches/logic.py` on a copy,
not kept): rounding dropped (9 of 9 case runs miss), the keep rule biased (keep while d <= 2, or only
while d <= -3: 3 each), the ideal step one high (7) or one low (6), the extra pass removed (2: `ends`). Not caught,
and harmless on this staircase (above): the pairing latency, one skipped conversion instead of
two. Not caught, and allowed: a tie broken towards u + 1.

## Measured
- `python3 benches/logic.py`: failures = 0, reset_unknowns = 0, 0.6 s of CPU; each case's codes
  equal the nearest code by hand.
- With the planted fault applied: failures = 9. Through `signoff run` on a trial configuration:
  rows search_bench and search_reset met, the fault caught by search_bench.
- Yosys (read_slang; synth -top trim_search): 1891 generic cells, 279 of them flip-flops; mapped
  to the kit's sg13g2 typical library (dfflibmap, abc): 1992 cells, 29 784 um2. Only stair[7:5]
  decides "below the ideal step" (the ideal steps are multiples of 32): synthesis drops the index's
  five low bits.

## Design failures met
- The tester's first "codes stay after done" check compared trim with dut.trim, the same net: a
  check that could not fail. Cause: a hierarchical name used where a copy was meant. Fix: the
  codes are copied at done and compared with that copy for eight more conversions.
- The conversion count with the extra pass was first written as 1296 in the RTL's comment; the
  tester measured 1297. Cause: the second rounding edge left out of the sum. Fix: comment mended
  (259 a pass, plus one rounding edge after each of the two rounds).
- The bench's pass bound had a branch for "no pair brackets the ideal", unreachable for a curve
  within its ends, and silent about a curve that does not fall (whose bracket is ambiguous). Fix:
  the case reader refuses a curve that does not fall; the branch is gone.
