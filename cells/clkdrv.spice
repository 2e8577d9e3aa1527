* clkdrv: Argel's clock driver. Two tapered inverters, so CKI is in phase with CLK.
* CLK is the macro pin (a kit buf_4 in the benches); CKI is the comparators' clock.
* CKI's load, 7 comparators: 7 tail gates sg13_lv_nmos w=4u ng=2 and 28 precharge gates
* sg13_lv_pmos w=1u, 56 um of gate, about 80 fF, plus the row's wire (XCW below): about 110 fF.
* Taper: stage 2 gate 24 um (about 35 fF) drives about 125 fF with its own drains, fan-out 3.5;
* stage 1 gate 9 um (about 13 fF) drives stage 2, fan-out 2.7, and keeps the CLK pin light.
* Two stages, the fewest that keep CKI in phase with CLK; each further pair adds two stage delays.
.subckt clkdrv CLK CKI VDD VSS
* Stage 1, CLK -> CKB. 3u/6u: at 2u/4u the delay at slow was 150 ps, no margin; P/N = 2 for
* equal edges (the PMOS gives about half the current per um).
XN1 CKB CLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XP1 CKB CLK VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
* Stage 2, CKB -> CKI. 8u/16u gives CKI 10-90 % edges under 90 ps at slow (6u/12u gave 115 ps);
* 10u/20u would cost 20 fJ a cycle more for 8 ps of edge.
XN2 CKI CKB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XP2 CKI CKB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* CKI's wire along the comparator row, about 30 fF, kept inside the driver so that every bench
* (and the converter's top level) sees it; the kit's cparasitic follows the cap corner.
XCW CKI VSS cparasitic c=30f
.ends clkdrv
