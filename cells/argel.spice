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
.ends argel
