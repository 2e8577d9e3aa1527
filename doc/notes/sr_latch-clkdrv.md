# sr_latch and clkdrv

Two leaf cells, both hand-written SPICE of sg13_lv_nmos / sg13_lv_pmos, with their benches
`benches/sr_latch_tb.sp` and `benches/clkdrv_tb.sp`. All the figures below come from
`signoff sim` on the schematic, at the three corners of the limits file (tt: 1.2 V, 27 C;
slow: ss, 1.08 V, -40 C; fast: ff, 1.32 V, 105 C). Nothing is extracted yet.

## sr_latch

The latch now in cells/sr_latch.spice is the fourth review's (F1; doc/notes/power-and-latch.md,
section F1, with its bench `unfinished`, the sizing attempts and the failures met). The first
latch (16 devices, described under "The first latch" below) regenerated a runt in about 0.77 ns
per factor e at slow, and a THERM bit was short of a full level at the capture edge about once in
3e8 conversions there.

Topology (22 devices). Q's drivers stay on the timed paths and off the core: Q = not(SB and QB), so
SB pulls Q up in one stage, and QB = not(RB and QH), a NAND of its own, so RB raises QB and QB
pulls Q down (two stages). In hold both NANDs are inverters, QH -> QB -> Q. The core, which only
remembers and regenerates, is a NOR pair, QC = not(RI or QCB) and QCB = not(SI or QC), behind two
small input inverters (SI = not SB, RI = not RB), with a small inverter QH = not QCB to QB's hold
devices. In hold the NOR pair is two inverters with a series PMOS switch each; its inputs pull down
through 1 um devices with no fight (the series PMOS of the same NOR is off), so the feedback
devices can be wide while the nodes carry only each other's gates and QH.

| devices | size | why |
|---|---|---|
| input inverters (SB -> SI, RB -> RI) | 0.3/0.6u | off the timed paths; each drives its NOR's 1 um pull-down and 6 um series PMOS |
| core feedback N and P (each NOR) | 4u / 4u | regeneration: 0.11 ns per factor e at slow with 4 fF a node (6u: 0.096 ns, 20 % more energy); a bare inverter pair reaches 0.099 ns at 2 um, 0.088 ns at 6 um |
| core set/reset pull-down (gate SI or RI) | 1u | flips the core with no fight; small keeps its drain off the node |
| core series PMOS (gate SI or RI) | 6u | on in hold; a series device as wide as the feedback one cost a bare pair 3 % |
| QH inverter (from QCB) | 0.6/1.2u | about 2 fF on the core; at 0.3/0.6u with 1 um hold devices Q lagged the resolved core by 0.5 ns |
| Q's NAND: XPO1 (SB) | 5u | the whole set path, 96.7 ps at slow |
| Q's NAND: XPO2 (QB) | 2.5u | brings Q up when the core resolves late; more loads QB, the reset path's inner node |
| Q's NAND: NMOS stack, QB on top / SB below | 4u / 4u | the reset path's second stage; the SB device cuts it while SB sets |
| QB's NAND: XPD1 (RB) | 5u | the reset path's first stage into XNO1's and XPO2's gates (4u: 140 ps of reset at slow, 1.6 fF less on SB and RB) |
| QB's NAND: hold devices (QH) / RB stack device | 2u / 4u | QB follows the core; the RB device mirrors XNO2, for equal loads on SB and RB |

SB and RB each see one input inverter and one NAND input of the same sizes. Wire loads as before
(kit cparasitic, estimates from the drawn cmp_p150's extraction): 4 fF on QC and QCB, 1.5 fF on QB,
1 fF on SI and RI, 0.5 fF on QH and the stack nodes, 0.3 fF on the series pairs' shared diffusion.

Figures (bench sr_latch_tb, 2026-12-23 06:59 UTC, working tree of branch wt-latch; slow again at
07:38:56 UTC, the same figures; flip_ps now runs from the input to the last node of the path that
holds Q once the input returns: QB after a set, QH after a reset):

| figure | tt | slow | fast | budget |
|---|---|---|---|---|
| set_delay_ps (SB 50 % to Q 50 %) | 60.5 | 96.7 | 42.9 | <= 150 at slow |
| reset_delay_ps (RB 50 % to Q 50 %) | 84.7 | 137.4 | 61.7 | <= 150 at slow |
| flip_ps | 336.7 | 536.0 | 243.7 | well inside the input pulse (1.4 ns at slow) |
| energy_fj, Q flips every conversion | 120.9 | 97.0 | 154.7 | |
| energy_repeat_fj, same decision again | 16.9 | 12.7 | 23.9 | |
| hold_errors | 0 | 0 | 0 | 0 |
| q_disturb_mv | 24.7 | 21.5 | 24.8 | |
| cin_sb_ff / cin_rb_ff | 16.90 / 17.06 | 16.27 / 16.23 | 17.96 / 18.14 | equal |
| leak_na (worst of Q = 1 and Q = 0) | 2.4 | 0.87 | 138 | |

A repeated decision costs 13 to 24 fJ (the input inverters and the core's series PMOS gates
switch with every decision); seven latches at worst activity added about 94 uW at tt (power
0.5175 mW, 07:38:56 UTC). SB and RB carry about 2 fF more than before, on the comparator's output
buffers.

### The first latch (replaced)

A cross-coupled NAND2 pair (QI = not(SB.QBI), QBI = not(RB.QI)), Q from a copy of NAND A, Q =
not(SB.QBI), and a mirror copy of NAND B (QBX, unloaded) for equal loads: 16 devices, input PMOS
3u, feedback devices 0.3u, output PMOS 2.5u, output stack 2.5u/3u. Its figures (sr_latch_tb):

| figure | tt | slow | fast |
|---|---|---|---|
| set_delay_ps | 84.1 | 132.6 | 59.8 |
| reset_delay_ps | 79.6 | 132.3 | 56.2 |
| flip_ps (input to the far core node) | 178 | 290 | 138 |
| energy_fj | 51.0 | 41.5 | 62.9 |

and with the wire loads of design review E3 (doc/notes/power-and-latch.md) set 132.3 and reset
148.5 ps at slow (05:52 UTC on 2026-12-23: the same). Input balance: across a whole edge SB and RB differed
by 0.24 to 0.27 fF (under 2 %).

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

5. **sr_latch too slow to resolve a decision cut short (fourth review, F1).** The first latch's
   core (0.3 um feedback devices, QBI carrying the output NAND's 2.5 um gate) regenerated in
   about 0.3 to 0.8 ns per factor e at slow; a THERM bit short of a full level at the capture
   edge about once in 3e8 conversions there (bench `unfinished`). Fix: the present topology, a
   4 um NOR core that carries no output gate; 1e-12.9 at slow. Its attempts and failures are in
   doc/notes/power-and-latch.md, F1.

## Not done

No layout or extraction (the core's 4 fF a node is an estimate; at 2 fF it regenerated in
0.102 ns, so the drawn core should stay within it). No mismatch runs. The bench `unfinished` runs
the latch behind the real comparator and clock driver; the block bench still drives it from kit
inverters. No minimum-pulse-width sweep; flip_ps is the only measure of that margin. No bench of
the latch alone released from both inputs low with a skew sweep (design review E4's proposal).
