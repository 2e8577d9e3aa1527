* argel: the trimmed, reference-less 3-bit flash ADC macro (top level, hand-written).
* Seven StrongARM comparators with built-in thresholds t_k = (k - 3) * 50 mV of VINP - VINN,
* each with its trim bank (TRIMk_3..TRIMk_0 = two's-complement code C_k, TRIMk_3 the sign),
* an SR latch each (THERMk = 1 when VINP - VINN > t_k), the clock driver and the Wallace-tree
* ones-counter (CODE = number of ones of THERM, CODE0 the LSB). One conversion per CLK period:
* sampled at the rising edge, THERM and CODE valid for capture at the next rising edge.
* Parent level: the benches .include this file and ones7.spice; the leaves are the cells.
.subckt argel VINP VINN CLK TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 CODE0 CODE1 CODE2 VDD VSS
* clock driver: CLK pin to the comparators' CKI
XCLK CLK CKI VDD VSS clkdrv
* comparator 0: threshold -150 mV, and its SR latch
XC0 VINP VINN CKI TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 DP0 DN0 VDD VSS cmp_m150
XL0 DP0 DN0 THERM0 VDD VSS sr_latch
* comparator 1: threshold -100 mV, and its SR latch
XC1 VINP VINN CKI TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 DP1 DN1 VDD VSS cmp_m100
XL1 DP1 DN1 THERM1 VDD VSS sr_latch
* comparator 2: threshold -50 mV, and its SR latch
XC2 VINP VINN CKI TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 DP2 DN2 VDD VSS cmp_m50
XL2 DP2 DN2 THERM2 VDD VSS sr_latch
* comparator 3: threshold +0 mV, and its SR latch
XC3 VINP VINN CKI TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 DP3 DN3 VDD VSS cmp_z0
XL3 DP3 DN3 THERM3 VDD VSS sr_latch
* comparator 4: threshold +50 mV, and its SR latch
XC4 VINP VINN CKI TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 DP4 DN4 VDD VSS cmp_p50
XL4 DP4 DN4 THERM4 VDD VSS sr_latch
* comparator 5: threshold +100 mV, and its SR latch
XC5 VINP VINN CKI TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 DP5 DN5 VDD VSS cmp_p100
XL5 DP5 DN5 THERM5 VDD VSS sr_latch
* comparator 6: threshold +150 mV, and its SR latch
XC6 VINP VINN CKI TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 DP6 DN6 VDD VSS cmp_p150
XL6 DP6 DN6 THERM6 VDD VSS sr_latch
* encoder: four kit-cell full adders
XENC THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 CODE0 CODE1 CODE2 VDD VSS ones7
* estimated wire loads: VINP and VINN each run along the seven comparators (about 150 um of
* Metal2, 0.1 fF/um), each THERM runs to its pin and the encoder (about 40 um)
* input decoupling: the seven comparators' tails turn on together and their source nodes pull
* both inputs down through the pairs' gates; behind the source's 100 ohm that dip changes every
* threshold (the pair's overdrive falls), and a block run of one comparator misses six sevenths
* of it. A MIM capacitor a side (the kit's cap_cmim, 36.5 x 36.5 um, about 2 pF; drawn over the
* comparators, between Metal5 and TopMetal1) holds each input: with 0.49 pF the whole circuit's
* outer thresholds lay 2.5 to 3 mV from the block runs' at fast, with 2 pF 0.75 mV (doc/notes/
* comparator.md, failure 11). 100 ohm x 2 pF = 0.2 ns: at 19 MHz a 0.03 % amplitude loss, and a
* staircase step settles in 2.3 ns (11 time constants) before the next rising edge.
XDCP VINP VSS cap_cmim w=36.5u l=36.5u
XDCN VINN VSS cap_cmim w=36.5u l=36.5u
XCWP VINP VSS cparasitic c=15f
XCWN VINN VSS cparasitic c=15f
XCWT0 THERM0 VSS cparasitic c=4f
XCWT1 THERM1 VSS cparasitic c=4f
XCWT2 THERM2 VSS cparasitic c=4f
XCWT3 THERM3 VSS cparasitic c=4f
XCWT4 THERM4 VSS cparasitic c=4f
XCWT5 THERM5 VSS cparasitic c=4f
XCWT6 THERM6 VSS cparasitic c=4f
* estimated wire loads from the drawn cmp_p150's extraction (design review E3): a Metal2 line
* in a bundle at 0.5 um pitch carries about 0.25 fF/um (its trim line T0B: 13.2 fF on 39 um of
* Metal2 and a 13 um Metal3 drop, 4.1 fF of it to its neighbour, 3.5 to the VDD line above, 2.9
* to ground), a lone line about 0.1 fF/um. Each comparator's DP and DN run side by side about
* 8 um to its SR latch and across its four input gates: 2 fF each, equal (a difference between
* them is an offset); the block runs carry the same (benches/argelsim.py, outer_block.inc).
XWDP0 DP0 VSS cparasitic c=2f
XWDN0 DN0 VSS cparasitic c=2f
XWDP1 DP1 VSS cparasitic c=2f
XWDN1 DN1 VSS cparasitic c=2f
XWDP2 DP2 VSS cparasitic c=2f
XWDN2 DN2 VSS cparasitic c=2f
XWDP3 DP3 VSS cparasitic c=2f
XWDN3 DN3 VSS cparasitic c=2f
XWDP4 DP4 VSS cparasitic c=2f
XWDN4 DN4 VSS cparasitic c=2f
XWDP5 DP5 VSS cparasitic c=2f
XWDN5 DN5 VSS cparasitic c=2f
XWDP6 DP6 VSS cparasitic c=2f
XWDN6 DN6 VSS cparasitic c=2f
* trim pins: each comparator's four run as a bundle from the macro's edge beside it to its ports
* T0..T3 on the left wing, about 20 um: 5 fF each
XWTR0_0 TRIM0_0 VSS cparasitic c=5f
XWTR0_1 TRIM0_1 VSS cparasitic c=5f
XWTR0_2 TRIM0_2 VSS cparasitic c=5f
XWTR0_3 TRIM0_3 VSS cparasitic c=5f
XWTR1_0 TRIM1_0 VSS cparasitic c=5f
XWTR1_1 TRIM1_1 VSS cparasitic c=5f
XWTR1_2 TRIM1_2 VSS cparasitic c=5f
XWTR1_3 TRIM1_3 VSS cparasitic c=5f
XWTR2_0 TRIM2_0 VSS cparasitic c=5f
XWTR2_1 TRIM2_1 VSS cparasitic c=5f
XWTR2_2 TRIM2_2 VSS cparasitic c=5f
XWTR2_3 TRIM2_3 VSS cparasitic c=5f
XWTR3_0 TRIM3_0 VSS cparasitic c=5f
XWTR3_1 TRIM3_1 VSS cparasitic c=5f
XWTR3_2 TRIM3_2 VSS cparasitic c=5f
XWTR3_3 TRIM3_3 VSS cparasitic c=5f
XWTR4_0 TRIM4_0 VSS cparasitic c=5f
XWTR4_1 TRIM4_1 VSS cparasitic c=5f
XWTR4_2 TRIM4_2 VSS cparasitic c=5f
XWTR4_3 TRIM4_3 VSS cparasitic c=5f
XWTR5_0 TRIM5_0 VSS cparasitic c=5f
XWTR5_1 TRIM5_1 VSS cparasitic c=5f
XWTR5_2 TRIM5_2 VSS cparasitic c=5f
XWTR5_3 TRIM5_3 VSS cparasitic c=5f
XWTR6_0 TRIM6_0 VSS cparasitic c=5f
XWTR6_1 TRIM6_1 VSS cparasitic c=5f
XWTR6_2 TRIM6_2 VSS cparasitic c=5f
XWTR6_3 TRIM6_3 VSS cparasitic c=5f
* CODE: each from the encoder to its pin, about 40 um alone, as THERM: 4 fF each
XWCD0 CODE0 VSS cparasitic c=4f
XWCD1 CODE1 VSS cparasitic c=4f
XWCD2 CODE2 VSS cparasitic c=4f
.ends argel
