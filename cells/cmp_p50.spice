* cmp_p50: StrongARM comparator with a built-in threshold of +50 mV of VINP - VINN (k = 4) and
* two source-resistor trim banks; drawn by layout/comparator.py (no wire loads here: its
* extraction brings them). DP falls when VINP - VINN > threshold, DN otherwise; both precharge
* high while CLK is low. T3..T0: trim code C, two's complement; u = C + 8 = {~T3,T2,T1,T0} turns
* on bank units of weight 1, 2, 4, 8 under INP and ~u under INN: t(C) = t_bal - delta*C - delta/2.
* Sizes and their runs: doc/notes/comparator.md.
.subckt cmp_p50 INP INN CLK T0 T1 T2 T3 DP DN VDD VSS
* trim line drivers: two inverters per bit, TbB = not Tb, TbI = not TbB, each 0.3/0.6 um per
* unit of its weight, so every high line dips by the same fraction when the tail turns on and the
* carry step stays with its neighbours (notes, failure 10; design review D3)
XT0A T0B T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT0B T0B T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT0C T0I T0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT0D T0I T0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT1A T1B T1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT1B T1B T1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XT1C T1I T1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT1D T1I T1B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XT2A T2B T2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XT2B T2B T2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=3.76u pd=0.68u
XT2C T2I T2B VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XT2D T2I T2B VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=3.76u pd=0.68u
XT3A T3B T3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=3.76u pd=0.68u
XT3B T3B T3 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=6.16u pd=0.68u
XT3C T3I T3B VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=3.76u pd=0.68u
XT3D T3I T3B VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=6.16u pd=0.68u
* line decoupling, NMOS gate 2 um^2 (about 30 fF) per unit, L = 2 um: the high lines dip 9 mV
* at slow with it, 45 mV without (the outer comparator's row trim_line_dip)
XC0B VSS T0B VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC0I VSS T0I VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1B VSS T1B VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1I VSS T1I VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2B VSS T2B VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=5.36u pd=0.68u
XC2I VSS T2I VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=5.36u pd=0.68u
XC3B VSS T3B VSS VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.04p ad=1.36p ps=6.04u pd=1.36u
XC3I VSS T3I VSS VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.04p ad=1.36p ps=6.04u pd=1.36u
* clocked tail, wide and short: TAIL falls within about 50 ps of CLK and drops little while the
* pair integrates (its headroom at ss -40 C)
XMT TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=4.04u pd=1.36u
* unequal pair, L = 0.45 um for matching (narrow device 0.9 um^2: 4.1 mV sigma); the width ratio
* sets the threshold (the wide device on INN: a positive threshold). Wide device re-centred on the
* extraction: code 0 midway between its -40 and 105 C thresholds at ss 1.08 V sits at -4.25 mV from
* ideal, the untrimmed window's centre (ideal - 4 mV) (make centre; notes, failures 18, 20, 21 and
* 22). At 2.70 um, its width before the cross pairs went to 6 um, the midpoint read -2.6 mV from
* ideal: the wider latch moves every threshold outward. Written with the fingers it is drawn with
* (narrow 2 x 1.0 um, wide 4 x 0.67 um).
XM1 X1 INP S1 VSS sg13_lv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.34p ps=3.36u pd=0.68u
XM2 X2 INN S2 VSS sg13_lv_nmos w=2.68u l=0.45u ng=4 as=0.6834p ad=0.4556p ps=3.38u pd=1.36u
* dummy, off, on the narrow side: about wide - narrow (0.68 um for 0.70: a finger under 0.3 um
* must be a multiple of 10 nm), so X1 and X2 carry nearly equal drain areas; without it the
* wide device's own drain load cancels its extra current (notes, failure 1)
XMD X1 VSS S1 VSS sg13_lv_nmos w=0.68u l=0.45u ng=4 as=0.1734p ad=0.1156p ps=2.38u pd=1.36u
* end dummies: one finger at each end of the pair row, as wide as the outermost block's, off,
* every terminal on VSS, so that the row's end fingers have a gate beside them as the inner
* ones do (LVS drops them, a shorted device; they load no node)
XME VSS VSS VSS VSS sg13_lv_nmos w=0.34u l=0.45u ng=2 as=0.1156p ad=0.1156p ps=1.7u pd=1.7u
* cross pairs 6/0.3 um in 4 fingers of 1.5 um (1.8 um^2: 2.9 mV NMOS, 1.6 mV PMOS sigma), as in
* cmp_p150, whose offset sigma they set within its budget (notes, failures 18 and 22); the PMOS
* doubled with the NMOS, so the metastable level stays above the output stage's switch point
XM3 O1 O2 X1 VSS sg13_lv_nmos w=6u l=0.3u ng=4 as=1.53p ad=1.02p ps=5.04u pd=1.36u
XM4 O2 O1 X2 VSS sg13_lv_nmos w=6u l=0.3u ng=4 as=1.53p ad=1.02p ps=5.04u pd=1.36u
XM5 O1 O2 VDD VDD sg13_lv_pmos w=6u l=0.3u ng=4 as=1.53p ad=1.02p ps=5.04u pd=1.36u
XM6 O2 O1 VDD VDD sg13_lv_pmos w=6u l=0.3u ng=4 as=1.53p ad=1.02p ps=5.04u pd=1.36u
* precharge of both outputs and both integration nodes: each restored within 1 ns at ss -40 C
XP1 O1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 O2 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 X1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4 X2 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output buffers, two inverters a side: one equal, state-independent load on O1 and O2 (the NAND
* latch's input capacitance gave hysteresis: notes, failure 2). Near balance O1 and O2 fall together
* to the latch's metastable level (0.50, 0.55, 0.64 V at slow, tt, fast) before they split; a first
* inverter that switches above that level turns both sides on at once, DP and DN both low (notes,
* failure 21). First stage NMOS-heavy, and the NMOS long (L 0.3 um switches lower than 0.13 um at
* ss -40 C): it switches at 0.45, 0.47 and 0.51 V (slow, tt, fast), 54 to 125 mV below that level,
* so neither side rises before its O node has left it. Its PMOS keeps 0.6/0.13 um, which sets how
* fast the first stage rises once it does
XB1N O1B O1 VSS VSS sg13_lv_nmos w=1.5u l=0.3u ng=2 as=0.51p ad=0.255p ps=2.86u pd=0.68u
XB1P O1B O1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XB2N O2B O2 VSS VSS sg13_lv_nmos w=1.5u l=0.3u ng=2 as=0.51p ad=0.255p ps=2.86u pd=0.68u
XB2P O2B O2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* second stage, driving the SR latch's 17 fF: NMOS 1 um, PMOS 0.5 um (the input capacitance of the
* old 0.5/1 um): DP falls sooner on a rising O1B and answers at 0.43 to 0.47 VDD; the PMOS only
* restores DP in the precharge, which has 2.4 ns
XB3N DP O1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.17p ps=2.36u pd=0.68u
XB3P DP O1B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=2 as=0.17p ad=0.085p ps=1.86u pd=0.68u
XB4N DN O2B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.17p ps=2.36u pd=0.68u
XB4P DN O2B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=2 as=0.17p ad=0.085p ps=1.86u pd=0.68u
* bank base, always on: a MOS in triode beside a p+ poly resistor, about 25 unit conductances
* against the 15 units, so each unit moves the branch resistance by nearly the same amount (steps
* within 25 % along the curve; the first cut's 9 units gave 1.75 times larger end steps, design
* review D1); the MOS resistance rises with temperature and the poly's hardly moves, so the mix
* holds the step within a factor 1.3 from slow to fast. Scaled to this comparator's branch
* current at balance, smaller again: a base about 16 % smaller than the outer pairs'.
XBP S1 VDD TAIL VSS sg13_lv_nmos w=0.92u l=0.52u ng=1 as=0.3128p ad=0.3128p ps=2.52u pd=2.52u
XBN S2 VDD TAIL VSS sg13_lv_nmos w=0.92u l=0.52u ng=1 as=0.3128p ad=0.3128p ps=2.52u pd=2.52u
XRP S1 TAIL VSS rppd w=0.5u l=3.42u
XRN S2 TAIL VSS rppd w=0.5u l=3.42u
* units 0.15/0.52 um (short: a unit's gate capacitance on the source node works against its
* conductance; 0.15/1.04 um cancelled the steps at fast). Weight w as one device of w fingers;
* drawn as w units interleaved in one common-centroid row, which LVS merges.
* P bank, under INP, gated by u
XUP0 S1 T0I TAIL VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUP1 S1 T1I TAIL VSS sg13_lv_nmos w=0.3u l=0.52u ng=2 as=0.102p ad=0.051p ps=1.66u pd=0.68u
XUP2 S1 T2I TAIL VSS sg13_lv_nmos w=0.6u l=0.52u ng=4 as=0.153p ad=0.102p ps=2.34u pd=1.36u
XUP3 S1 T3B TAIL VSS sg13_lv_nmos w=1.2u l=0.52u ng=8 as=0.255p ad=0.204p ps=3.7u pd=2.72u
* N bank, under INN, gated by ~u
XUN0 S2 T0B TAIL VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUN1 S2 T1B TAIL VSS sg13_lv_nmos w=0.3u l=0.52u ng=2 as=0.102p ad=0.051p ps=1.66u pd=0.68u
XUN2 S2 T2B TAIL VSS sg13_lv_nmos w=0.6u l=0.52u ng=4 as=0.153p ad=0.102p ps=2.34u pd=1.36u
XUN3 S2 T3I TAIL VSS sg13_lv_nmos w=1.2u l=0.52u ng=8 as=0.255p ad=0.204p ps=3.7u pd=2.72u
.ends cmp_p50
