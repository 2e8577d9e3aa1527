* cmp_p50: StrongARM comparator with a built-in threshold of +50 mV of VINP - VINN (k = 4) and its
* two source-resistor trim banks. Hand-written, the same circuit as the drawn cmp_p150 but for its
* input pair and bank base; not drawn yet, so it carries estimated wire loads (at the end), and
* its devices are written with the fingers they would be drawn with.
*
* DP falls (decision 1) when VINP - VINN > threshold, DN falls otherwise; both are precharged high
* while CLK is low. T3..T0: the 4-bit two's-complement trim code C (T3 the sign); a positive code
* lowers the threshold. u = C + 8 = {~T3,T2,T1,T0} switches bank units of weight 1, 2, 4, 8 under
* the INP device and ~u the same weights under the INN device, so 15 units are on at every code
* and only the difference moves the threshold: t(C) = t_bal - delta*C - delta/2.
*
* Sizes were set by closed-loop threshold searches of block runs (benches/argelsim.py) at tt, slow
* (ss 1.08 V -40 C), fast (ff 1.32 V 105 C) and ss 1.08 V 105 C; doc/notes/comparator.md.
.subckt cmp_p50 INP INN CLK T0 T1 T2 T3 DP DN VDD VSS
*
* --- trim line drivers (design review D3) -------------------------------------------------
* Each trim bit drives both banks' gate lines from inside the cell, through two inverters: TbB =
* not Tb (N bank for b = 0..2, P bank for b = 3), TbI = not TbB (the other bank). At the tail's
* turn-on the units' channels fall with the source nodes and pull every high line down; each
* line's driver and decoupling are sized in proportion to its units (0.3/0.6 um and 2 um^2 of gate
* per unit), so every high line dips by the same fraction, every unit's conductance moves alike,
* and the carry step (code -1 to 0, all lines swap) stays with its neighbours. With drivers not in
* proportion it was 25 % short (notes, failure 10); the first cut's minimum local inverters let a
* line dip 240 mV (design review D3). The pins see only the first inverter's gate.
* bit 0, weight 1
XT0A T0B T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT0B T0B T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT0C T0I T0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT0D T0I T0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* bit 1, weight 2
XT1A T1B T1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT1B T1B T1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XT1C T1I T1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT1D T1I T1B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* bit 2, weight 4
XT2A T2B T2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XT2B T2B T2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=3.76u pd=0.68u
XT2C T2I T2B VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XT2D T2I T2B VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=3.76u pd=0.68u
* bit 3, weight 8
XT3A T3B T3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=3.76u pd=0.68u
XT3B T3B T3 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=6.16u pd=0.68u
XT3C T3I T3B VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=3.76u pd=0.68u
XT3D T3I T3B VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=6.16u pd=0.68u
* decoupling of each line: NMOS gate capacitance, 2 um^2 (about 30 fF) a unit, L = 2 um. The high
* lines dip 9 mV at slow during integration with it, 45 mV without (notes, failure 10).
XC0B VSS T0B VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC0I VSS T0I VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1B VSS T1B VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1I VSS T1I VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2B VSS T2B VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=5.36u pd=0.68u
XC2I VSS T2I VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=5.36u pd=0.68u
XC3B VSS T3B VSS VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.04p ad=1.36p ps=6.04u pd=1.36u
XC3I VSS T3I VSS VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.04p ad=1.36p ps=6.04u pd=1.36u
*
* --- StrongARM core ------------------------------------------------------------------------
* clocked tail: wide and short, so that TAIL falls within about 50 ps of CLK and drops little
* during integration (the pair's headroom at ss -40 C)
XMT TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=4.04u pd=1.36u
* unequal input pair, L = 0.45 um for matching (narrow device 0.9 um^2: 4.1 mV sigma). The width
* ratio sets the built-in threshold; the wide device (on INN: a positive threshold) was set so
* that code 0 sits at ideal -4 mV midway between -40 and 105 C at ss 1.08 V, as the outer
* comparator's untrimmed row asks of cmp_p150. Drawn as fingers (1.0 um and 0.71 um); the kit's
* narrow-width dependence moves the threshold by about 17 mV between fingered and single devices,
* so the fingers are written here as drawn.
XM1 X1 INP S1 VSS sg13_lv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.34p ps=3.36u pd=0.68u
XM2 X2 INN S2 VSS sg13_lv_nmos w=2.84u l=0.45u ng=4 as=0.7242p ad=0.4828p ps=3.46u pd=1.36u
* dummy, off, on the narrow side's integration node: it equalises the two nodes' drain
* capacitance; without it the wide device's own drain load cancels its extra current and the
* threshold saturates (notes, failure 1)
XMD X1 VSS S1 VSS sg13_lv_nmos w=0.84u l=0.45u ng=2 as=0.2856p ad=0.1428p ps=2.2u pd=0.68u
* regenerative latch: NMOS and PMOS cross pairs 1.5/0.2 um: their threshold mismatch (7 and 4 mV)
* reaches the input divided by the pair's gain; at 1/0.13 um the latch doubled the pair's share of
* the offset sigma (notes, failure 7)
XM3 O1 O2 X1 VSS sg13_lv_nmos w=1.5u l=0.2u ng=2 as=0.51p ad=0.255p ps=2.86u pd=0.68u
XM4 O2 O1 X2 VSS sg13_lv_nmos w=1.5u l=0.2u ng=2 as=0.51p ad=0.255p ps=2.86u pd=0.68u
XM5 O1 O2 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=2 as=0.51p ad=0.255p ps=2.86u pd=0.68u
XM6 O2 O1 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=2 as=0.51p ad=0.255p ps=2.86u pd=0.68u
* precharge of both outputs and both integration nodes: each restores its node within 1 ns at ss
* -40 C
XP1 O1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 O2 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 X1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4 X2 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output buffers, two inverters a side: the NAND SR latch's input capacitance depends on its state
* and gave the comparator hysteresis; these present one equal load to O1 and O2 (notes, failure
* 2). First stage small (light load on O), the second drives the SR latch.
XB1N O1B O1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB1P O1B O1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XB2N O2B O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB2P O2B O2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XB3N DP O1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3P DP O1B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB4N DN O2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB4P DN O2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
*
* --- trim banks (design review R1, D1) -----------------------------------------------------
* Under each input device: an always-on base and four switched units, all between its source and
* TAIL. The base is large against the units (about 25 unit conductances to 15), so that each unit
* changes the branch resistance by nearly the same amount at every code: steps within about 25 %
* of each other along the curve (the first cut's base of 9 units gave 1.75 times larger steps at
* the ends). The base is a MOS in triode in parallel with a p+ poly resistor (rppd): the step is
* about the branch current times the unit's share of the bank resistance, and the current more
* than doubles from slow to fast; the MOS resistance rises with temperature and the poly's hardly
* moves while its process corner follows the MOS's (wcs with slow), so the mix holds the step
* within a factor 1.3 from slow to fast (1.95 with a MOS base alone, 0.7 with poly alone). Scaled
* for this comparator's branch current at balance, smaller again: a base about 16 % smaller than
* the outer pair's: steps 8 to 11 mV at slow, 11 to 14 mV at fast, range +71/-64 mV at slow
* (notes).
XBP S1 VDD TAIL VSS sg13_lv_nmos w=0.92u l=0.52u ng=1 as=0.3128p ad=0.3128p ps=2.52u pd=2.52u
XBN S2 VDD TAIL VSS sg13_lv_nmos w=0.92u l=0.52u ng=1 as=0.3128p ad=0.3128p ps=2.52u pd=2.52u
XRP S1 TAIL VSS rppd w=0.5u l=3.42u
XRN S2 TAIL VSS rppd w=0.5u l=3.42u
* units 0.15/0.52 um each (short: a unit's gate capacitance on the source node works against its
* conductance; 0.15/1.04 um units cancelled the steps at fast, notes). Weight w is written as one
* device of w fingers; the layout draws w separate units, interleaved weight by weight in one
* common-centroid row, which LVS merges.
* P bank (under the INP device), gated by u = {~T3,T2,T1,T0}
XUP0 S1 T0I TAIL VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUP1 S1 T1I TAIL VSS sg13_lv_nmos w=0.3u l=0.52u ng=2 as=0.102p ad=0.051p ps=1.66u pd=0.68u
XUP2 S1 T2I TAIL VSS sg13_lv_nmos w=0.6u l=0.52u ng=4 as=0.153p ad=0.102p ps=2.34u pd=1.36u
XUP3 S1 T3B TAIL VSS sg13_lv_nmos w=1.2u l=0.52u ng=8 as=0.255p ad=0.204p ps=3.7u pd=2.72u
* N bank (under the INN device), gated by ~u = {T3,~T2,~T1,~T0}
XUN0 S2 T0B TAIL VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUN1 S2 T1B TAIL VSS sg13_lv_nmos w=0.3u l=0.52u ng=2 as=0.102p ad=0.051p ps=1.66u pd=0.68u
XUN2 S2 T2B TAIL VSS sg13_lv_nmos w=0.6u l=0.52u ng=4 as=0.153p ad=0.102p ps=2.34u pd=1.36u
XUN3 S2 T3I TAIL VSS sg13_lv_nmos w=1.2u l=0.52u ng=8 as=0.255p ad=0.204p ps=3.7u pd=2.72u
* estimated wire loads of the schematic: the drawn cmp_p150's extracted node capacitances (make
* layout; signoff extract), the same circuit in the same floorplan (a drawn cell's extraction
* replaces them). The integration nodes' load sets the threshold as much as their balance: 6 fF
* on X1 and X2 moved cmp_p150's threshold by +15 mV (doc/notes/layout.md).
XCX1 X1 VSS cparasitic c=6f
XCX2 X2 VSS cparasitic c=6f
XCO1 O1 VSS cparasitic c=4.4f
XCO2 O2 VSS cparasitic c=4.4f
XCS1 S1 VSS cparasitic c=16f
XCS2 S2 VSS cparasitic c=16f
XCT TAIL VSS cparasitic c=11f
.ends cmp_p50
