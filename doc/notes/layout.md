# Layout of cmp_p150: floorplan, checks, and failures met

`layout/cmp_p150.py` draws the outer comparator from the kit's SG13_dev PCells (nmos, pmos, rppd), one
at a time, and wires it by hand: device tables and the rows' order at the top, then each row placed
and wired in turn. `make layout` writes `build/gds/cmp_p150.gds`, and
`$PYTHON_EXE layout/cmp_p150.py --png doc/plots/cmp_p150_layout.png` draws the picture. The cell is
41.34 x 21.05 um (870 um2). It is drawn from `cells/cmp_p150.spice` as it stands with the trim line
drivers and their decoupling (56 devices: 16 driver MOS, 8 decoupling MOS, 20 in the core, 2 bank
bases, 2 rppd, 8 bank devices of 1 to 8 fingers).

![layout](../plots/cmp_p150_layout.png)

## Floorplan

From bottom to top. The cell is a mirror image about x = 0: side 1 (INP, S1, X1, O1) is on the left.
Only the unequal pair, the two smallest trim weights and the bases break the symmetry.

| band | what | why |
|---|---|---|
| VSS rail | Metal1 on a row of substrate ties (a contact every 0.4 um) | bulk of every NMOS; LU.b |
| trim channel | 8 Metal2 gate lines (T3I, T3B, T2I, T2B, T1I, T1B, T0I, T0B), VDD for the bases, CLK for the tail | every unit's gate drops straight down to its line |
| bank row | per half from the axis: tail (2 x 1 um), base (one 1.1 um finger: XBP left, XBN right), 16 unit fingers of 0.15 um (15 units and one end dummy) on one diffusion; the base's rppd upright beyond the row's end | TAIL on one Metal2 strap along the row; a VSS line above it shields the S lines from TAIL's edge |
| channel A | SA, SB (bank drains, full row), SC (pair sources, one short line a half), a VSS shield | see "S lines" |
| pair row | dummy, INN, INP, INN, dummy: 2-finger blocks, each with its drain between its fingers | X1 and X2 on two equal Metal2 straps over the row, each with a VSS line 0.4 um away |
| channel B | INP, INN, VSS (the dummy's gates, the buffers' sources) | |
| latch rows | NMOS, a gap, PMOS in NWell. Per half from the axis: latch (2 x 0.75 um), X precharge, O precharge, first buffer, second buffer | each column has its NMOS and PMOS on the same poly lines; the drain runs straight through the gap |
| wings (beside the latch rows, over the banks' outer parts) | two rows of line decoupling (L = 2 um), then one driver column a bit (NMOS under PMOS) | left: the first inverters (Tb to TbB, ports T0 to T3 on Metal2 at their gates) and the TbB lines' decoupling; right: the second inverters (TbB to TbI) and the TbI lines' decoupling, in mirror image |
| CLK line | Metal2 above the latch PMOS; the precharge gates are contacted above their PMOS | keeps CLK out of the gap where O1 and O2 run |
| VDD rail | Metal1 on a row of well ties | |

Each row has its sources and drains on one side and its gates on the other, so no two Metal1 lines
meet. Metal3 verticals join the channels:
- CLK, on the axis;
- the latch's sources and the X precharge drains, down to the X straps, in mirror-image pairs;
- SC to SA at the pair's ends;
- VSS and VDD links at both ends of channel B, and VDD down to the bases' gate line;
- each driver's output from its PMOS drain down to its trim line, taking its line's decoupling gate
  on the way; each second inverter's input up from its TbB line;
- one VSS link a wing, from the rail to the wing's three Metal1 VSS bars (both decoupling rows,
  the drivers' NMOS sources).

**Interleaving.**
- Bank row: slot 0 is one finger at the axis end of each half; slots 1 to 7 are two fingers about
  one drain. The units are the kit PCell's 0.15 um fingers, which it draws as a dogbone (0.3 um
  of diffusion at the contacts, 0.15 um under the gate); Magic extracts them as w = 0.15 um.
- Left half, from the axis: P0 N1 P2 N2 P3 N3 P3 N3. Right half: N0 P1 P2 N2 P3 N3 P3 N3.
- Weights 2 and 3 are mirror images, so their centroids lie on the axis. Weights 0 and 1 cannot
  be: P0 and N1 sit left, N0 and P1 right, so the two smallest weights' gradients oppose.
- The bases are one finger each (as the netlist writes them), XBP left and XBN right of the tail,
  2.07 um either side of the axis; their rppd stand 0.6 um beyond the row's ends. Neither pair can
  share a centroid.
- The pair is one row about a common centroid: the INP block (2 x 1.0 um) on the axis, an INN
  block (2 x 1.5 um) and a dummy block (2 x 1.0 um) either side; the finger widths lie on the
  kit's 5 nm grid. The totals are the netlist's 6.0 um (XM2) and 4.0 um (XMD), and X1's drain
  (INP and dummy) equals X2's at 0.38 um x 3.0 um.

**S lines.** The banks' drains come up and the pair's sources come down, so no line from below
meets one from above. The two long bank lines swap nets at the axis: S1 is low on the left and
high on the right, S2 the reverse. The crossing is a Metal2 step for S1 and a Metal1 step for S2.
Each net thus has the same wire and the same neighbours. Each rppd's upper contact comes down a
Metal1 line beside its body to its half's low line (S1 left, S2 right).

**Wings.** Row 0 holds XCb3 (4 fingers), row 1 XCb2, XCb1, XCb0. Each decoupling device's gates
share a poly bar above its fingers with one contact, on its line's Metal3 vertical. Columns, from
the axis out: bit 3, 2, 1, 0, each column's outer edges aligned (a 1-finger NMOS under a 2-finger
PMOS for bit 2).

## Checks (commands and results)

The configuration is `signoff/cmp_p150.toml`: kind analog, the project's three corners, two rows
(`decide` at most 1.6 ns; `trim_line_dip`, the internal trim lines' dip during a conversion, at
most 20 mV, bench benches/trim_dip.sp), and one planted fault
(`tests/faults/layout_unit_gate_via.patch`: the weight-0 units' gates lose their via to T0I and
T0B).

| command | result |
|---|---|
| `time make layout` | 0.32 s user CPU (0.36 s wall) |
| `time signoff run signoff/cmp_p150.toml` | SIGNOFF PASS: DRC 0 violations (KLayout, main deck and sg13g2_maximal); LVS "56 devices and 11 ports match"; pex 145.4 fF of wiring (cmp_p150.wiring_fF); spec decide 1.0004 ns worst (slow), rows at tt, slow, fast; fault caught by LVS; 13.1 s wall, 41.7 s user CPU |
| `signoff run signoff/cmp_p150.toml` in run C of the README (pair 6.0 um, trim_dip bench) | SIGNOFF PASS: DRC 0, LVS match, 145.3 fF of wiring; decide 0.562 / 0.992 / 0.440 ns and trim_line_dip 13.8 / 11.4 / 15.4 mV at tt / slow / fast; fault caught by LVS |
| `signoff extract signoff/cmp_p150.toml` | build/extracted/cmp_p150.spice, 1.3 s CPU |

DRC is the kit's KLayout decks as signoff runs them. Density and antenna rules are not run. LVS
merges the 30 unit fingers into the eight bank devices and the pair's blocks into XM1, XM2 and
XMD, and drops the two end dummies (gate, drain and source on TAIL).

Wiring balance in the extraction (each net's wiring capacitance to everything):

| nets | fF |
|---|---|
| X1, X2 | 6.094, 6.085 (2.25 of it X1 to X2) |
| O1, O2 | 4.336, 4.464 (CLK: 0.131, 0.185) |
| S1, S2 | 16.06, 15.95 |
| trim lines TbB / TbI, bits 0 to 3 | 12.4 / 10.1, 12.8 / 7.4, 14.3 / 13.5, 23.4 / 19.8 |

## The bench (benches/cmp_p150_tb.sp)

The drawn comparator alone, fed as the project's block runs are:
- inputs through 100 ohm a side at 0.8 V, with 15 fF of route a side;
- the CLK pin from a kit sg13g2_buf_4 whose input has 80 ps edges;
- each trim pin from a kit sg13g2_inv_1 and 10 fF; the inverters' inputs are sources that set the
  code;
- DP and DN each on the A inputs of two kit sg13g2_nand2_2 (5.6 fF each), wired as a NAND latch
  and its mirror. The project's SR latch takes about 11 fF a side.

In one transient: twelve probes bisect +150 +- 256 mV at code 0 (0.125 mV last step); four
conversions time the decision (threshold - 50 mV, + 2 mV timed, + 50 mV, - 2 mV timed, from CLK
crossing 50 % of VDD to DP or DN crossing 10 %); then code +7 and code -8, each one settling
conversion and twelve probes. About 10 s of CPU a corner. Every probe's latch output was at a
rail (no undecided probe in the logs).

Thresholds in mV, with the wide input device at 5.46 um (before the re-centring on the
extraction, doc/notes/comparator.md, failure 13, which moved every threshold by about +11 mV);
schematic = `signoff sim signoff/cmp_p150.toml cmp_p150_tb --corner C --schematic`, extracted =
`signoff run` (the same deck):

| code | | tt | slow | fast |
|---|---|---|---|---|
| 0 | schematic | 152.8 | 124.2 | 188.4 |
| 0 | extracted | 165.3 | 132.9 | 203.6 |
| 0 | difference | +12.5 | +8.7 | +15.1 |
| +7 | schematic | 71.7 | 62.4 | 103.1 |
| +7 | extracted | 88.1 | 72.9 | 121.7 |
| -8 | schematic | 238.6 | 188.9 | 279.1 |
| -8 | extracted | 248.9 | 197.2 | 292.1 |
| decide_ns | schematic | 0.460 | 0.786 | 0.371 |
| decide_ns | extracted | 0.564 | 1.000 | 0.442 |

The trim range (code -8 minus code +7) is 160.9 mV extracted against 166.9 mV at tt, 124.3 against
126.5 at slow, 170.4 against 176.0 at fast. On copies of the deck (not a bench), codes -1, 0, +1
gave steps of 10.0 and 10.0 mV extracted against 10.1 and 10.5 at tt, 7.8 and 7.7 against 7.9 and
7.9 at slow: the carry step stays with its neighbour. The high trim lines dip during integration
at slow by 8.1 to 8.2 mV (T1B to T3B) and 10.9 mV (T0B) in the extraction, 9.0 mV in the
schematic; T0B, the channel's top line, couples 0.57 fF to TAIL.

This bench has no sibling comparators (no kickback replicas), so its thresholds are this bench's
own and are not the project's `flash` figures.

## Why the extraction reads 12.5 mV above the schematic (tt)

Copies of the extracted run's deck, each with one change, at tt (code 0):

| netlist | threshold |
|---|---|
| schematic (cells/) | 152.8 mV |
| schematic, every MOS with pre_layout=0 (as signoff sets on extracted devices) | 147.2 mV |
| extracted devices, no wiring capacitors | 148.2 mV |
| extracted, without the capacitors of X1 and X2 | 150.3 mV |
| extracted, without X1 and X2's capacitors to other nets (X1 to X2 kept) | 148.1 mV |
| extracted, without the X1 to X2 capacitor only | 166.9 mV |
| extracted, without O1 and O2's capacitors | 166.3 mV |
| extracted, without CLK to O1 and O2 (0.131, 0.185 fF) | 168.8 mV |
| extracted, without S1 and S2's capacitors | 163.8 mV |
| extracted, without TAIL's capacitors | 166.7 mV |
| extracted | 165.3 mV |

So, at tt:
- the kit's post-layout model (pre_layout=0 drops the overlap estimate that the extraction
  replaces): -5.6 mV;
- the drawn junctions and fingers: +1.0 mV;
- X1 and X2's wiring, 6.09 fF each and equal within 0.01 fF: +15.0 mV; it is a common load, not
  an imbalance (their capacitance to other nets +17.2 mV, the 2.25 fF between them -1.6 mV);
- the rest of the wiring: +2.1 mV, of which the O lines' imbalance (O2 0.13 fF heavier, most of it
  CLK) is about -2 to -3.5 mV.

At slow and fast the same split: extracted devices without wiring 120.6 and 182.2 mV, without X
wiring 119.1 and 187.9 mV (X wiring +13.8 and +15.7 mV).

Sensitivities on the extraction at tt, from added capacitors: 0.5 fF on X1 gives +10.9 mV, on both
X1 and X2 +1.6 mV, on O2 -8.4 mV. The threshold of this topology depends on the integration nodes'
total capacitance, not only on their balance: a pair centred on the schematic reads about 12 mV
high once drawn. The pair is to be re-centred on the extraction (netlist owner).

## Failure 1 (previous netlist): the first drawn cell read 28 mV low, from CLK coupling into O2 and unequal X and S wiring

The first cut of the previous netlist passed DRC and LVS but read 121.4 mV at tt, against 149.1 mV
for its schematic. Experiments on copies of the extracted netlist located the cause: each removed
one group of coupling capacitors and searched again.

| removed from the first extraction | threshold at tt |
|---|---|
| nothing | 121.4 mV |
| CLK to O1 and O2 (0.62 and 1.41 fF) | 163.4 mV |
| all couplings of X1 (5.17 fF) and X2 (3.56 fF) | 91.9 mV |
| all couplings of S1 (13.75 fF) and S2 (12.16 fF) | 111.4 mV |

Causes: the O2 line in the gap ran next to the CLK line; the CLK Metal3 ran over one latch half's
stripes; the X1 strap ran low next to the S1 line and was longer (the dummies at the row's ends);
the S1 line lay next to TAIL's strap.

Fix (the floorplan above): CLK out of the gap, on the axis, with a line of its own above the PMOS;
latch sources and X precharge on mirror-image Metal3; dummy blocks with shared drains; equal X
straps, each 0.4 um from a VSS line; S lines that swap at the axis; a VSS shield over TAIL; gap
lines ordered so that O1 and O2 lie only next to each other.

## Failure 2 (previous netlist, closed by the netlist): fingering moved the threshold

The previous netlist wrote single-finger devices; drawn as fingers, the kit model's width
dependence moved the threshold by 17 mV. The netlist now writes every device with the fingers it
is drawn with (`ng`), and this layout draws exactly those (the pair's off-grid fingers as above).

## Failures met while drawing the trim drivers and banks (all fixed)

| seen | cause | fix |
|---|---|---|
| LVS: S1 and S2 each in two pieces, the rppd's upper ends on nets of their own; DRC M2.d, M2.b at the ends of SA | the SA lines' spans were fixed at the bank row's ends, so the vias of the resistors' Metal1 lines sat alone beyond them | SA's spans reach the resistors' lines |
| DRC pSD.b between the bit 3 and bit 2 PMOS of the right wing | a column was anchored by its NMOS's inner edge; bit 2's 2-finger PMOS over a 1-finger NMOS grew toward the axis on the mirrored side, 0.37 um from its neighbour | columns aligned on their outer edges |
| DRC M1.d (16) | a gate contact's Metal1 (0.26 um square) with a via1 pad on it is 0.078 um2 | Metal1 pad 0.34 x 0.29 um at the decoupling gates and driver inputs |
| DRC M1.b (4), notches | the wing's VSS jump on decoupling row 0's first stripe: a via pad 0.21 um wide on a 0.16 um stripe, above the VSS bar | Metal1 filled between bar and pad |

## Not done yet

- The pair is centred on the schematic; the extraction reads +12.5 mV (tt), +8.7 (slow), +15.1
  (fast) above it. Re-centring is the netlist's (its owner's) step.
- O1 and O2 differ by 0.13 fF (mostly CLK), about -2 to -3.5 mV; swapping the O lines at the axis,
  as the S lines do, would cancel it (not tried).
- The trim lines' wiring (7 to 23 fF) is not in proportion to their weights: it adds about 30 % to
  the weight-0 lines' decoupling and 8 % to weight 3's. Codes -1, 0, +1 and the range look as in the
  schematic; a whole trim curve on the extraction was not run.
- The project's benches still simulate the schematic. The layout key in signoff/argel.toml and the
  pending rows are the project's files.
- No LEF. No mismatch run on the extraction. Antenna and density rules not run.
