* sr_latch: holds one comparator's decision through the precharge phase.
* Inputs active low: SB = DP, RB = DN, both high while CKI is low (precharge).
* SB falling sets Q = 1, RB falling sets Q = 0, both high holds.
*
* Core: cross-coupled NAND2 pair, QI = not(SB and QBI), QBI = not(RB and QI).
* Output: a copy of NAND A, Q = not(SB and QBI), which has QI's function but drives the load, so
* SB pulls Q up in one stage and RB pulls it down in two (RB -> QBI -> Q). A plain inverter on
* QBI makes the set path three stages; its best sizing measured 195 ps at slow, over the 150 ps
* budget (see the design note on sr_latch and clkdrv). A mirror copy of NAND B (output QBX,
* unloaded) puts the same gates on RB, so SB and RB each see two NAND inputs of the same sizes:
* equal loads on the comparator's outputs, and in either stored state the same as the other's.
* Each stack has its input (SB or RB) at the bottom and the feedback on top: the feedback
* arrives last, when the stack's inner node is already low.
.subckt sr_latch SB RB Q VDD VSS
* NAND A. Input PMOS 3u: by symmetry it is NAND B's RB PMOS, which raises QBI (the first stage
* of the reset path) into about 8 fF, half of it XNO1's gate.
XPA1 QI SB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
* Feedback PMOS and NMOS stack 0.3u: they only hold QI and finish the flip (0.3 ns at slow,
* well inside the 2 ns input pulse), off the timed paths; small keeps QBI and QI light.
XPA2 QI QBI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNA1 QI QBI NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNA2 NA SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* NAND B, the mirror image of NAND A, device for device.
XPB1 QBI RB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XPB2 QBI QI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNB1 QBI QI NB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNB2 NB RB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* Output NAND, drives Q's 35 fF (THERM pin inverter + 10 fF, a full adder's XOR2 and NAND2
* inputs, 10 fF of wire). PMOS 2.5u on SB is the whole set path; 3u gained 11 ps on set but
* lost 4 ps on reset (more load on SB, and by symmetry on RB) for no net margin.
XPO1 Q SB VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
* PMOS 0.3u on QBI only holds Q high once SB returns high.
XPO2 Q QBI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* NMOS stack, second stage of the reset path: top 2.5u (gate QBI, kept small: it is QBI's main
* load), bottom 3u (gate SB, on all through a reset); 4u + 4u was no faster and cost 25 % more energy.
XNO1 Q QBI NO VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
XNO2 NO SB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
* Mirror of the output NAND on the RB side, QBX = not(RB and QI), output unloaded: balances
* the load on RB against SB's. Same sizes as XPO1, XPO2, XNO1, XNO2.
XPD1 QBX RB VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
XPD2 QBX QI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XND1 QBX QI ND VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
XND2 ND RB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
* Estimated wire loads (kit cparasitic, follows the cap corner), until the latch is drawn; the
* basis is the drawn cmp_p150's extraction (signoff extract signoff/cmp_p150.toml, design review E3).
* QI and QBI each join three drains and four gates across the cell, as the comparator's latch nodes
* O1 and O2 do (4.3 to 6.5 fF extracted): 4 fF each. QBX joins three drains (ng=2 output NAND),
* as the comparator's buffer outputs O1B and O2B (1.6 and 1.9 fF): 1.5 fF. NA and NB are shared
* diffusion between two one-finger devices, like the extraction's unnamed short inner nets
* (0.46 fF): 0.2 fF each. NO and ND join two-finger stacks through a short Metal1 strap: 0.5 fF.
XWQI QI VSS cparasitic c=4f
XWQBI QBI VSS cparasitic c=4f
XWQBX QBX VSS cparasitic c=1.5f
XWNA NA VSS cparasitic c=0.2f
XWNB NB VSS cparasitic c=0.2f
XWNO NO VSS cparasitic c=0.5f
XWND ND VSS cparasitic c=0.5f
.ends sr_latch
