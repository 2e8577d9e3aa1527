* full_adder: one-bit full adder of the Argel encoder, made of kit standard cells
* (IHP SG13G2 sg13g2_stdcell, transistor-level schematics; the kit has no full adder).
*
*   PN = A xnor B                      inverted propagate
*   S  = PN xnor CI  = A xor B xor CI  sum
*   CO = nand(nand(A,B), o21ai(A,B,CI)) = A.B + (A+B).CI, majority(A,B,CI)
*
* 2 x sg13g2_xnor2_1, sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_nand2_2: 34 devices.
* Why this and not xor2_1 + three nand2_1 (32 devices):
* - xnor2_1 rises through one 1.12 um PMOS in most cases, where xor2_1 rises through two in
*   series whenever one input is high; in the ones7 bench that xor mapping settled in 783 ps
*   (tt) and 1284 ps (slow), this one in 650 ps and 1036 ps.
* - the carry does not wait for the propagate term: CI reaches CO through two simple gates
*   (o21ai B1, the single series device next to the output, then the nand), and A, B through
*   the same two, not through an xor first.
* - the carry out drives the next adder's three gates (about 7 um of gate) and its wire, so
*   its last nand is the kit's x2; the x2 input load sits on two short inner nets.
* CI is the late input by design (in ones7 it is the carry of a lower adder): it meets one
* gate before S and two before CO.
*
* Ports: A B CI inputs; S sum, CO carry out; VDD VSS supply.
.subckt full_adder A B CI S CO VDD VSS
* inverted propagate PN = A xnor B; feeds the sum xnor only, so it stays lightly loaded
X1 PN A B VDD VSS sg13g2_xnor2_1
* sum S = PN xnor CI = A xor B xor CI; CI on pin B, whose series devices sit next to the output
X2 S PN CI VDD VSS sg13g2_xnor2_1
* generate term, low when A and B are both high
X3 GN A B VDD VSS sg13g2_nand2_1
* carry-through term, low when CI and (A or B) are high; CI on B1, the gate's fast input
X4 TN A B CI VDD VSS sg13g2_o21ai_1
* carry out = A.B + (A+B).CI as nand of the two active-low terms; x2 for the next adder's load
X5 CO GN TN VDD VSS sg13g2_nand2_2
* wire loads on the inner nets: the adder is about 15 um of row (2 xnor2_1 of 3.84 um and
* three 1.9-2.9 um gates), so each inner net is 10-15 um of Metal1/Metal2 with stubs, 2 fF
XCWP PN VSS cparasitic c=2f
XCWG GN VSS cparasitic c=2f
XCWT TN VSS cparasitic c=2f
.ends full_adder
