# sr_latch and clkdrv

Two leaf cells, both hand-written SPICE of sg13_lv_nmos / sg13_lv_pmos, with their benches
`benches/sr_latch_tb.sp` and `benches/clkdrv_tb.sp`. All the figures below come from
`signoff sim` on the schematic, at the three corners of the limits file (tt: 1.2 V, 27 C;
slow: ss, 1.08 V, -40 C; fast: ff, 1.32 V, 105 C). Nothing is extracted yet.

## sr_latch

Topology (16 devices): a cross-coupled NAND2 pair (QI = not(SB.QBI), QBI = not(RB.QI)). Q is
driven by a copy of NAND A, Q = not(SB.QBI). That is QI's function, but the copy drives the load,
so SB pulls Q up in one stage and RB pulls it down in two (RB -> QBI -> Q). A mirror copy of NAND B
(QBX = not(RB.QI), unloaded) gives RB the same gates that SB sees. Each stack has its input at the
bottom and the feedback on top.

| devices | size | why |
|---|---|---|
| NAND A/B input PMOS (gate SB / RB) | 3u | NAND B's is the first stage of the reset path: it raises QBI into about 8 fF |
| NAND A/B feedback PMOS and both stack NMOS | 0.3u | these only hold the state and finish the flip; they are not on a timed path |
| output PMOS (gate SB) | 2.5u | the whole set path into Q's 35 fF; 3u gained 11 ps on set and lost 4 ps on reset, since SB and RB carry more load |
| output hold PMOS (gate QBI) | 0.3u | holds Q high once SB returns high |
| output stack NMOS, top (QBI) / bottom (SB) | 2.5u / 3u | second stage of the reset path; the top one is QBI's main load, so it is kept small |
| mirror of the output NAND on RB | same | equal loads on SB and RB |

Q's load in the bench is the THERM pin (a kit inv_1 plus 10 fF), a full adder's input (an xor2_1
input plus a nand2_1 input) and 10 fF of wire, about 35 fF in all.

Figures (bench sr_latch_tb; delays are the worst of 3 sets and 4 resets; energy is per
conversion with Q flipping in every one, from the latch's own supply):

| figure | tt | slow | fast | budget |
|---|---|---|---|---|
| set_delay_ps (SB 50 % to Q 50 %) | 84.1 | 132.6 | 59.8 | <= 150 at slow |
| reset_delay_ps (RB 50 % to Q 50 %) | 79.6 | 132.3 | 56.2 | <= 150 at slow |
| flip_ps (input to the far core node, QBI or QI) | 178 | 290 | 138 | well inside the 2 ns input pulse |
| energy_fj, Q flips every conversion | 51.0 | 41.5 | 62.9 | 7 latches: 357 fJ at tt, of the 0.4 pJ for latches and buffers |
| energy_repeat_fj, same decision again | 0.19 | 0.02 | 0.90 | |
| hold_errors (windows where Q leaves its rail by > 10 % VDD) | 0 | 0 | 0 | 0 |
| q_disturb_mv (worst departure from the rail while holding) | 31 | 27 | 33 | |
| cin_sb_ff / cin_rb_ff (charge of a whole input edge / VDD) | 14.69 / 14.93 | 13.83 / 14.10 | 15.62 / 15.78 | equal |
| leak_na (worst of Q = 1 and Q = 0) | 1.5 | 0.82 | 61 | |

Input balance: across a whole edge SB and RB differ by 0.24 to 0.27 fF (under 2 %), because Q
carries 35 fF and the mirror's QBX carries none, so the output PMOS's drain moves at a different
rate on each side. Over the first half of the input swing, before the latch moves (the comparator's
deciding time), a side run of the same tt deck gave 10.96 fF on SB and 10.91 fF on RB. That side run
is not a project bench.

The SB and RB loads, about 15 fF each, sit on the comparator's outputs. The comparator's sizing has
to allow for them.

## clkdrv

Two tapered inverters, so CKI is in phase with CLK, and CKI's wire (30 fF, kit cparasitic) is inside
the cell. A side run with an ideal ramp put CKI's load at about 110 fF at tt: about 80 fF of gate from
the 7 tails (NMOS w=4u ng=4) and 28 precharge devices (PMOS w=1u), plus the wire.

| stage | NMOS | PMOS | fan-out | why |
|---|---|---|---|---|
| 1 (CLK -> CKB) | 3u ng=2 | 6u ng=2 | 2.7 | at 2u/4u the delay was 150 ps at slow, with no margin; the CLK pin stays light (about 13 fF) |
| 2 (CKB -> CKI) | 8u ng=4 | 16u ng=4 | 3.5 | CKI edges under 90 ps at slow; 10u/20u cost 20 fJ a cycle more for 8 ps of edge |

P/N = 2 because the PMOS gives about half the current per um (at slow, 126 uA/um against 231 uA/um
at |Vgs| = |Vds| = 1.08 V).

Figures (bench clkdrv_tb: CLK from a kit buf_4 with 80 ps PWL edges, 200 MHz, 50 % duty; delays
and edges from the third cycle; energy from the driver's supply, which also feeds the load gates,
over 3 whole cycles, with nothing subtracted):

| figure | tt | slow | fast | budget |
|---|---|---|---|---|
| cki_delay_rise_ps | 84.1 | 128.8 | 62.9 | <= 150 at slow |
| cki_delay_fall_ps | 85.0 | 130.0 | 62.8 | <= 150 at slow |
| cki_rise_ps (10-90 %) | 63.7 | 86.7 | 51.4 | <= 100 at slow |
| cki_fall_ps (10-90 %) | 57.4 | 80.6 | 49.0 | <= 100 at slow |
| energy_fj per cycle | 266.8 | 211.3 | 334.2 | <= 300 at tt |
| leak_na (worst of CLK high and CLK low, gate loads included) | 1.7 | 0.13 | 127 | |

Rerunning both decks at slow with a 2 ps maximum step (instead of 10 ps) moved the delays and edges
by under 1 ps. At tt and slow the leakage figures are at the transient's floor of about 0.1 nA.
Treat them as upper bounds.

## Design failures

1. **sr_latch set and reset delays too long with the first topology.** The first topology was the
   NAND pair with an inverter on QBI (10 devices, 1u devices). At slow it gave set 283 ps and reset
   239 ps, against 150 ps. Cause: the set path is three stages (SB -> QI -> QBI -> Q), the last one
   driving 35 fF, and at slow the PMOS gives only 126 uA/um. A sweep of 144 sizings of that
   topology got down to 195 ps at best, with a 3u input PMOS. Fix: Q now comes from a copy of NAND
   A, which makes set one stage and reset two, and a mirror copy on RB keeps the loads equal. That
   takes 16 devices rather than about 10.
2. **sr_latch energy over budget in the first sizing of the new topology.** That sizing used a
   4u/4u output stack and 0.5u hold devices. It met timing (133 ps at slow) but took 63.5 fJ per
   flip at tt, so 7 latches came to 0.445 pJ, over 0.4 pJ. Cause: the 4u top NMOS loaded QBI (and
   its mirror loaded QI), and both switch on every flip. Fix: hold devices 0.3u, output stack
   2.5u/3u, output PMOS 2.5u. A second sweep (108 sizings) showed this is also faster: 132.6 ps and
   51 fJ.
3. **clkdrv too slow in the first sizing.** With stage 1 at 1.5u/3u and stage 2 at 6u/12u, slow
   gave delays of 161 and 162 ps and a rising edge of 115 ps, against 150 and 100 ps. Fix: stage 2
   to 8u/16u and stage 1 to 3u/6u, which gives 130 ps and 87 ps at a cost of 30 fJ a cycle at tt
   (267 fJ).
4. **Bench errors.** In an ngspice .control block, a `>` inside `let` was read as an output
   redirection ("RHS ... invalid"). Fix: the `gt` operator. Also, each `meas` prints a `name = value`
   line, which signoff would read as a figure. Fix: each `meas` is redirected to /dev/null, and only
   the figures are echoed. A failed `meas` keeps its vector's old value without a word on stdout.
   Fix: each result is preset to 1 s (or 1 kV) before its `meas`, so a failure shows up as an absurd
   figure.

## Not done

No layout or extraction. No mismatch runs. No run with the real comparator or the real clkdrv ahead
of the latch. No minimum-pulse-width sweep; flip_ps is the only measure of that margin. No plots.
