* ones7: the Argel encoder, a Wallace-tree ones-counter of the 7-bit thermometer.
* CODE = S2 S1 S0 = number of ones in D0..D6 (S0 is the LSB). Counting ones, not finding the
* top of the thermometer, makes a bubble move the code by one at most, never to a wrong code.
*
*   FA1 (D0, D1, D2)    -> ps1 (weight 1), pc1 (weight 2)
*   FA2 (D3, D4, D5)    -> ps2 (weight 1), pc2 (weight 2)
*   FA3 (ps1, ps2, D6)  -> S0 (weight 1),  pc3 (weight 2)
*   FA4 (pc1, pc2, pc3) -> S1 (weight 2),  S2 (weight 4)
* The partial sums and carries are named ps*, pc*: SPICE names are case-blind, and an inner
* net called s1 would be the port S1.
*
* Four full adders, 136 devices. Longest paths: a D input through FA1's two xnors (ps1), then
* either FA3's two xnors (S0) or FA3's carry (o21ai, nand: pc3) and FA4's sum xnor or carry
* (S1, S2): eight kit gates either way. pc3 is the latest of FA4's inputs, so it goes on CI,
* the adder's fast input; D6 is the earliest input of FA3 and sits on its CI, leaving the two
* late sums ps1, ps2 on A and B.
*
* include: cells/full_adder.spice is supplied by the caller
*
* Ports: D0..D6 thermometer inputs; S0 S1 S2 code outputs; VDD VSS supply.
.subckt ones7 D0 D1 D2 D3 D4 D5 D6 S0 S1 S2 VDD VSS
* first rank: two adders compress six of the seven inputs into two weight-1 and two weight-2 bits
XFA1 D0 D1 D2 ps1 pc1 VDD VSS full_adder
XFA2 D3 D4 D5 ps2 pc2 VDD VSS full_adder
* second rank, weight 1: the two sums and the seventh input; its sum is the LSB
XFA3 ps1 ps2 D6 S0 pc3 VDD VSS full_adder
* weight 2: the three carries; sum is S1, carry is S2 (weight 4). pc3 arrives last, on CI
XFA4 pc1 pc2 pc3 S1 S2 VDD VSS full_adder
* wire loads between the adders. Estimate: an adder is 14.9 um of row (2 xnor2_1 of 3.84 um,
* nand2_1, o21ai_1, nand2_2), so the four sit in about 60 um; a net between ranks runs 15-30 um of
* Metal2 at about 0.1 fF/um, some 3 fF with its vias and pin stubs.
XCWS1 ps1 VSS cparasitic c=3f
XCWS2 ps2 VSS cparasitic c=3f
XCWC1 pc1 VSS cparasitic c=3f
XCWC2 pc2 VSS cparasitic c=3f
XCWC3 pc3 VSS cparasitic c=3f
.ends ones7
