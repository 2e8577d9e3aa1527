* sr_latch: holds one comparator's decision through the precharge phase.
* Inputs active low: SB = DP, RB = DN, both high while CKI is low (precharge).
* SB falling sets Q = 1, RB falling sets Q = 0, both high holds.
*
* Three parts, so that the node that regenerates carries nothing but itself (design review F1: a
* decision that the precharge cuts short hands this latch a runt; the old core, 0.3 um feedback
* devices against Q's output gate, took 0.77 ns per factor e to resolve one, here about 0.09 ns;
* doc/notes/power-and-latch.md, F1):
* - Q's drivers, on the timed paths: Q = not(SB and QB) as one NAND, so SB pulls Q up in one
*   stage; QB = not(RB and QH), a second NAND, so RB raises QB and QB pulls Q down: two stages.
*   Neither path passes through the core. In hold (SB = RB = high) the two NANDs are two
*   inverters, QH -> QB -> Q, and Q follows the core.
* - The core, a NOR pair: QC = not(RI or QCB), QCB = not(SI or QC), SI = not SB, RI = not RB. In
*   hold it is two inverters with a series PMOS switch each, 12 um devices with only each other's
*   gates and one small buffer on their nodes: at ss -40 C it regenerates in 0.085 ns per factor
*   e (6 fF of wire a node), where the 6 um core took 0.100 ns (4 fF).
* - QH = not QCB, a small inverter: the core's state to QB's hold devices.
* Set: SB falls -> Q rises (XPO1); SI rises -> QCB falls -> QC rises, QH rises -> QB falls, and
* XPO2 holds Q high once SB returns. Reset: RB falls -> QB rises (XPD1) -> Q falls (XNO1, XNO2);
* RI rises -> QC falls -> QCB rises, QH falls, and XPD2 holds QB high once RB returns. While an
* input is low, the other side's series device (XNO2 on SB, XND2 on RB) cuts the hold path that
* would fight it. No path conducts in any state, both inputs low included (Q and QB are then both
* high, QC and QCB both low; the input that returns last decides).
* SB and RB each see one inverter input and one NAND input of the same sizes: equal loads.
.subckt sr_latch SB RB Q VDD VSS
* Input inverters: 1/2 um, off the timed paths; each drives its core NOR's 1 um pull-down and
* 12 um series PMOS. A runt on SB or RB reaches the core through them, so their strength sets how
* far a short decision tips the core: at 0.3/0.6 um the 12 um core flipped 0.28 ns later for the
* same input (bench unfinished at slow), at 0.6/1.2 um 0.1 ns later than here. The cost is on SB
* and RB: 19.9 fF each for 16.2 (the reset path 145 ps at slow for 137; its budget 150).
XISN SI SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XISP SI SB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XIRN RI RB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIRP RI RB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* Core NOR on QC. Pull-down on RI 1 um: it flips the core while the NOR's series PMOS is off, with
* no fight, and small keeps its drain off QC. Feedback 12/12 um, four fingers: the core's own
* time constant at ss -40 C (its nodes set a few mV apart, from the flip times against the
* distance from the critical imbalance) is 100.4 ps at 6/6 um, 91.8 at 8/8, 86.3 at 10/10, 82.4
* at 12/12 and 76.9 at 16/16 with 4 fF a node, 84.8 at 12/12 with 6 fF: the wire and the small
* gates on the nodes still weigh, so width pays. The NMOS sets it most (6/9 um 96.7 ps, 10/6 um
* 95.2). At 4 um the bench unfinished read 126 ps and a rate of 1e-11.17 at slow, at 6 um 107 ps
* and 1e-11.79 (missed), at 12 um with these input inverters 93 ps and 1e-12.6 (notes, F1).
* Series PMOS 12 um (on in hold), as wide as the feedback device: at 6 um the core's time constant
* is 88.5 ps.
XNAR QC RI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNAF QC QCB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XPAR PA RI VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XPAF QC QCB PA VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* Core NOR on QCB, the mirror image on SI
XNBS QCB SI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNBF QCB QC VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XPBS PB SI VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XPBF QCB QC PB VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* QH = not QCB, 0.6/1.2 um: about 2 fF on the core against its 30 fF; it drives QB's hold
* devices (2 um). At 0.3/0.6 um with 1 um hold devices, Q reached its level 0.35 ns after the
* core resolved, here 0.22 to 0.26 ns.
XHN QH QCB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XHP QH QCB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* Q = not(SB and QB), driving Q's 35 fF (THERM pin inverter + 10 fF, a full adder's inputs,
* 10 fF of wire). XPO1 5 um on SB is the whole set path (106 ps at slow). XPO2 2.5 um on QB
* brings Q up when the core resolves late (at 1 um, with the smaller QH and hold devices, Q lagged
* the core by 0.55 ns and the rate of design review F1 was missed by a factor 2); more loads QB,
* the reset path's inner node. Pull-down stack 4/4 um: XNO1 on QB is the reset path's second
* stage, XNO2 on SB cuts it while SB sets.
XPO1 Q SB VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XPO2 Q QB VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
XNO1 Q QB NO VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XNO2 NO SB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* QB = not(RB and QH). XPD1 5 um on RB, the reset path's first stage, raises QB (XNO1's and
* XPO2's gates, about 9 fF): 4 um gave 140 ps of reset at slow, 5 um 137 ps with the 0.3/0.6 um
* input inverters and 145 ps with the 1/2 um ones, for 1.6 fF more on SB and RB. Hold devices
* XPD2, XND1 2 um on QH; XND2 4 um on RB, the mirror of XNO2 (equal loads on SB and RB).
XPD1 QB RB VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XPD2 QB QH VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XND1 QB QH ND VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XND2 ND RB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* Estimated wire loads (kit cparasitic, follows the cap corner), until the latch is drawn; the
* basis is the drawn comparators' extraction (design review E3). QC and QCB each join three drains
* and three or four gates of four-finger 12 um devices across the core, as the comparator's latch
* nodes O1 and O2 join its four-finger 6 um cross pairs (8.1 fF extracted, with the buffers' taps):
* 6 fF each (4 fF gave the core 82.4 ps instead of 84.8). QB joins three drains and
* two gates, as the comparator's buffer outputs O1B and O2B (1.6 and 1.9 fF): 1.5 fF. SI and RI
* run from their inverter to the core's two devices: 1 fF. QH, NO, ND: short Metal1 straps, 0.5 fF.
* PA and PB: shared diffusion of a series pair, 0.3 fF.
XWQC QC VSS cparasitic c=6f
XWQCB QCB VSS cparasitic c=6f
XWQB QB VSS cparasitic c=1.5f
XWSI SI VSS cparasitic c=1f
XWRI RI VSS cparasitic c=1f
XWQH QH VSS cparasitic c=0.5f
XWNO NO VSS cparasitic c=0.5f
XWND ND VSS cparasitic c=0.5f
XWPA PA VSS cparasitic c=0.3f
XWPB PB VSS cparasitic c=0.3f
.ends sr_latch
