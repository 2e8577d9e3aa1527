# Layout of the comparators: floorplan, checks, and failures met

`layout/comparator.py` draws each of the seven comparators from the kit's SG13_dev PCells (nmos,
pmos, rppd), one at a time, and wires it by hand: the device tables and the rows' order at the
top, then each row placed and wired in turn. The seven share one floorplan and one set of matching
rules; each takes its own table (its input pair, dummy and bank base; the latch, drivers,
decoupling and bank units are the same in all). `make layout` writes `build/gds/cmp_*.gds`, and
`$PYTHON_EXE layout/comparator.py CELL --png doc/plots/CELL_layout.png` draws a picture. Each cell
is 47.42 x 21.05 um (998 um2) with the output buffers of doc/notes/comparator.md, failure 21
(44.46 x 21.05 um with the old buffers and the 4-finger latch of failure 18; the cmp_p150 of the
first cut was 41.34 x 21.05 um). Each is drawn from its netlist in `cells/` as it stands (57
devices: 16 driver MOS, 8 decoupling MOS, 21 in the core with the pair row's end dummies, 2 bank
bases, 2 rppd, 8 bank devices of 1 to 8 fingers; cmp_z0 56, with no dummy).

The outer comparator, cmp_p150, and an inner one, cmp_m50 (its wide device on INP, 2.74 um, and a
dummy of 0.76 um on the INN side's nodes), as drawn with the output buffers of failure 11
(pictures of 09:06 UTC):

![cmp_p150](../plots/cmp_p150_layout.png)
![cmp_m50](../plots/cmp_m50_layout.png)

## Floorplan

From bottom to top. The cell is a mirror image about x = 0: side 1 (INP, S1, X1, O1) is on the left.
Only the unequal pair (and with it the X straps' heights), the two smallest trim weights, the bases,
the wings (first inverters left, second inverters right) and the crossings of the lines that swap
at the axis (S, O; cmp_z0's X) break the symmetry.

| band | what | why |
|---|---|---|
| VSS rail | Metal1 on a row of substrate ties (a contact every 0.4 um) | bulk of every NMOS; LU.b |
| trim channel | 8 Metal2 gate lines (T3I, T3B, T2I, T2B, T1I, T1B, T0I, T0B), VDD for the bases, CLK for the tail | every unit's gate drops straight down to its line |
| bank row | per half from the axis: tail (2 x 1 um), base (one 1.1 um finger: XBP left, XBN right), 16 unit fingers of 0.15 um (15 units and one end dummy) on one diffusion; the base's rppd upright beyond the row's end | TAIL on one Metal2 strap along the row; a VSS line above it shields the S lines from TAIL's edge |
| channel A | SA, SB (bank drains, full row), SC (pair sources, one short line a half), a VSS shield | see "S lines" |
| pair row | end dummy, dummy, wide, narrow, wide, dummy, end dummy (cmp_p150: INN wide, INP narrow); cmp_z0: end dummy, INN, INP, (axis), INP, INN, end dummy: 2-finger blocks, each with its drain between its fingers; an end dummy is one finger, off, every terminal on VSS | X1 and X2 on two equal Metal2 straps over the row (the net with the shortest fingers on the lower one), each with a VSS line 0.4 um away; in cmp_z0 the two swap tracks at the axis (failure 9); the straps reach the latch's X links where the row is narrower |
| channel B | INP, INN, VSS (the dummy's gates, the buffers' sources) | |
| latch rows | NMOS, a gap, PMOS in NWell. Per half from the axis: latch (4 x 0.75 um at L 0.3 um), X precharge, O precharge, first buffer (NMOS 2 x 0.75 um at L 0.3 um, PMOS 0.6 um at L 0.13 um), second buffer (NMOS 2 x 0.5 um, PMOS 2 x 0.25 um); each column stands at the same distance from the axis on both halves (failure 7) | a column whose NMOS and PMOS fingers pair up (as many, as long, at one pitch) has them on the same poly lines; the buffers' fingers meet a poly bar in the gap at the gate contacts' row (failure 11); each drain stripe runs straight through the gap; in the gap, from the NMOS up: the buffers' nodes (O1B left, O2B right, one track), O low, O high (O1 and O2 swap tracks beside the axis, failure 7) |
| wings (beside the latch rows, over the banks' outer parts; moved outward by as much as the latch block is wider than 8.6 um a half, with the bases' resistors beyond them) | two rows of line decoupling (L = 2 um), then one driver column a bit (NMOS under PMOS) | left: the first inverters (Tb to TbB, ports T0 to T3 on Metal2 at their gates) and the TbB lines' decoupling; right: the second inverters (TbB to TbI) and the TbI lines' decoupling, in mirror image |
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
- The pair is one row about a common centroid: the narrow device's block (2 x 1.0 um) on the
  axis, a block of the wide device (2 fingers, a quarter of its width each) and a dummy block
  (likewise) either side, and an end dummy finger at each end, as wide as the dummy's fingers;
  the finger widths lie on the kit's 5 nm grid (under 0.3 um, on 10 nm: a PCell finger off it has
  no contacts). In cmp_p150 the totals are the netlist's 5.06 um (XM2, 4 x 1.265 um) and 3.06 um
  (XMD, 4 x 0.765 um), and X1's drain (INP and dummy) equals X2's. A dummy is wide - narrow
  (cmp_m50's 0.76 um for 0.74, cmp_p50's 0.68 for 0.70). cmp_z0 is two identical devices of four
  0.55 um fingers, each in two blocks (INN | INP | axis | INP | INN), with 2.2 um free at the axis
  for the X straps' crossing and no dummy.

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

Each comparator has its configuration of kind analog, `signoff/cmp_<cell>.toml` (the corners of
signoff/common/comparator_corners.toml): DRC, LVS, extraction and one row on the drawn block
alone, `decide` (at most 1.6 ns) from its bench `benches/cmp_<cell>_tb.sp` (the body is
benches/cmp_tb.inc: the code-0 threshold searched closed-loop, then the decision time 2 mV past
it, both ways). cmp_p150's also has `trim_line_dip` (the internal trim lines' dip during a
conversion, at most 20 mV, bench benches/trim_dip.sp) and the planted layout fault
(`tests/faults/layout_unit_gate_via.patch`: the weight-0 units' gates lose their via to T0I and
T0B, in every comparator the script draws; LVS of cmp_p150 must fail).

| command | result |
|---|---|
| `time make layout` | seven GDS, 2.9 s user CPU |
| `make extracted` (signoff extract on signoff/common/comparators_magic.toml, then layout/merge_fingers.py, then meas/wiring.py) | build/extracted/ (Magic, 116 MOS fingers and 2 rppd a cell, 114 MOS for cmp_z0, 200 wiring capacitors) and build/merged/ (55 MOS; 54 for cmp_z0; the end dummies left out, every capacitor times cap_cpara), the wiring balance (table below), about 10 s CPU |
| `signoff run signoff/cmp_<cell>.toml`, each of the seven (00:24 to 00:31 UTC) | SIGNOFF PASS: DRC 0, LVS match; cmp_m100 44 s user CPU, cmp_p150 46 s with its second bench and the fault (caught by LVS) |
| the same in run M3 of the README (`.ci/run` from a fresh clone of a4c8fa2, 02:36 UTC) | SIGNOFF PASS on all seven; decide 0.69 to 0.73 / 1.14 to 1.20 / 0.56 to 0.60 ns at tt / slow / fast; cmp_p150's trim_line_dip 13.5 / 11.2 / 15.1 mV; the layout fault caught by LVS |
| the same at the symmetric lines and re-centred sizes (working tree of commit c7b24ae with its comments and fault patches re-made, 06:47 to 06:49 UTC) | SIGNOFF PASS on all seven (DRC 0, LVS match, pex); decide 0.68 to 0.72 / 1.18 to 1.24 / 0.55 to 0.58 ns at tt / slow / fast; cmp_p150's trim_line_dip 13.6 / 11.4 / 15.0 mV; the layout fault caught by LVS (faults 1 of 1); 29 to 53 s user CPU a configuration |
| the planted faults on drawn comparators, their patches re-made on these files (06:58 to 07:01 UTC) | layout_unit_gate_via: caught by LVS of cmp_p150 (`signoff run signoff/cmp_p150.toml --only faults`); cmp_m150_bank_gate: `make reach CORNER=fast` on a patched copy misses reach_margin at -0.125 mV (29.375 mV clean, 06:23 UTC); cmp_p100_bank_weight: `make model-step` on a patched copy, steps 2.85 to 20.9 mV (rows at least 3, at most 16) against 9.6 to 12.6 mV clean (06:49 UTC) |

Wiring in the extraction (each net's wiring capacitance to everything, fF; Magic's values, which
the benches take times the capacitance corner's factor, failure 8; `make extracted` at commit
c7b24ae's sizes, 06:23 UTC). The seven carry the same wiring but for the pair's straps:

| nets | cmp_m150 | cmp_z0 | cmp_p150 |
|---|---|---|---|
| X1, X2 (X1 to X2) | 6.37, 6.47 (2.26) | 6.60, 6.58 (2.41) | 6.47, 6.36 (2.26) |
| O1, O2 (O1 to O2) | 6.93, 6.94 (2.54) | the same | the same |
| O1B, O2B; DP, DN | 1.64, 1.64; 0.71, 0.71 | the same | the same |
| S1, S2 | 16.32, 16.81 | 15.91, 16.14 | 16.66, 16.44 |
| TAIL | 11.43 | 11.36 | 11.43 |
| trim lines TbB / TbI, bits 0 to 3 | 13.2 / 10.5, 13.5 / 7.9, 15.0 / 14.0, 23.7 / 19.9 | the same | the same |
| all wiring | 152.8 | 155.5 | 153.1 |

The matched lines' balance as `make extracted` prints it (meas/wiring.py; fF, difference a - b;
the same run). O1 and O2 are held within 0.05 fF in total and in their coupling to CLK (the
command fails otherwise); the rest is printed:

| cell | O1, O2 | CLK to O1, O2 | X1, X2 | CLK to X1, X2 | S1, S2 | O1B, O2B |
|---|---|---|---|---|---|---|
| cmp_m150 | 6.931, 6.940 (-0.009) | 0.233, 0.205 (+0.028) | 6.369, 6.475 (-0.105) | 0.512, 0.579 (-0.067) | 16.32, 16.81 (-0.48) | 1.637, 1.637 (0.000) |
| cmp_m100 | 6.931, 6.940 (-0.009) | 0.233, 0.205 (+0.028) | 6.243, 6.417 (-0.174) | 0.512, 0.579 (-0.067) | 16.17, 16.65 (-0.48) | the same |
| cmp_m50 | 6.931, 6.939 (-0.009) | 0.233, 0.205 (+0.028) | 6.274, 6.490 (-0.216) | 0.512, 0.579 (-0.067) | 16.11, 16.66 (-0.55) | the same |
| cmp_z0 | 6.932, 6.941 (-0.010) | 0.233, 0.205 (+0.028) | 6.597, 6.577 (+0.020) | 0.573, 0.569 (+0.004) | 15.91, 16.14 (-0.23) | the same |
| cmp_p50 | 6.932, 6.941 (-0.009) | 0.233, 0.205 (+0.028) | 6.491, 6.271 (+0.220) | 0.579, 0.512 (+0.067) | 16.53, 16.22 (+0.31) | the same |
| cmp_p100 | 6.932, 6.941 (-0.009) | 0.233, 0.205 (+0.028) | 6.418, 6.240 (+0.178) | 0.579, 0.512 (+0.067) | 16.51, 16.29 (+0.22) | the same |
| cmp_p150 | 6.932, 6.941 (-0.009) | 0.233, 0.205 (+0.028) | 6.473, 6.364 (+0.109) | 0.579, 0.512 (+0.067) | 16.67, 16.44 (+0.22) | the same |
| before (run M3's layout, 05:49 UTC) | 6.487, 6.618 (-0.131) | 0.170, 0.267 (-0.096) | cmp_p150 6.430, 6.412 | cmp_m150 0.446, 0.579 | | 1.865, 1.631 (+0.233) |

In the six unequal pairs X1 and X2 differ by the devices on them, and the lower strap takes
0.067 fF more from CLK (failure 9): the re-centring absorbs both.

## The first cut's bench (benches/cmp_p150_tb.sp before the seven were drawn)

The figures of this section and the next are the first cut's (1.5/0.2 um latch, pair 5.46 and
6.0 um); the bench then also searched codes +7 and -8. Since then each comparator's bench searches code
0 and times the decision (benches/cmp_tb.inc), and the extracted trim curves come from flash.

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

## Failure 3: the 4-finger latch ran into the wings

Cause: the latch's cross pairs grew from 2 to 4 fingers (doc/notes/comparator.md, failure 18), and
the latch block's half grew from 8.6 to 10.16 um, over the wings' inner edge at 8.85 um: DRC found
Activ, poly and contact faults where the latch's outer columns met the bit-3 driver column and
the wings' decoupling (Act.c, Gat.c, Cnt.j and 17 more, 00:00 UTC), and LVS shorted T3 to DP, DN
and the supplies. The wings' positions were fixed numbers.
Fix: the wings' table positions hold for a block ending at 8.6 um, and the wings move outward by
as much as the latch block is wider (WING_DX); the bases' resistors stand beyond the decoupling's
row 0. DRC 0 and LVS match on all seven.

## Failure 4: cmp_z0's X straps missed the latch's X links

Cause: cmp_z0's pair row has no dummy blocks and ends at 3.3 um, inside the latch's X links (its
first two columns, to 5.4 um); the straps, drawn to the row's ends, left the links' vias apart
(LVS: X1 and X2 in pieces), and drawn to the vias they met the substrate tie's Metal2 beside the
row (X shorted to VSS; DRC M2.b).
Fix: the pair row's span is the wider of its blocks and the latch's X links, so the straps reach
every via and the ties and VSS links stand beyond both.

## Failure 5 (benches): the extraction's fingers doubled the devices

Cause: Magic writes every finger as a device: a comparator of 56 devices (54 MOS, as the netlist
writes them with ng) extracts as 116, and the kit's PSP models cost the same per device and time
point. With the seven drawn, flash at tt took 19.6 CPU-minutes (`signoff sim signoff/argel.toml
flash --corner tt`, 00:13 UTC) against 12.7 in run J, the ramp alone 11 of them: the whole of CI
would not fit its 60 CPU-minutes.
Fix: `make extracted` merges each extraction's parallel fingers (same drain, gate, source, body,
model, width and length) into one device of m copies with the fingers' mean junction areas
(layout/merge_fingers.py, tests/test_merge_fingers.py); every configuration simulates that
netlist (`extracted`), which signoff holds to the schematic and to Magic's capacitance. m is
exact where ng is not: a 4-finger 3/0.3 um NMOS written with ng = 4 had 7.80 fF of gate and
1.82 fF of gate-drain capacitance against 8.69 and 2.27 fF for its four fingers apart (ngspice
AC at tt, 00:27 UTC), and m = 4 gave 8.69 and 2.27 fF. On the drawn cmp_p150 (cmp_p150_tb, Magic's
netlist against the merged one, 00:25 UTC): threshold 122.69 against 122.56 mV and decision
1.128 against 1.119 ns at slow, 198.19 against 198.19 mV and 0.541 against 0.546 ns at fast (the
bench's numerics: the time steps differ). flash at tt then took 9.7 CPU-minutes (00:29 UTC).

The ng case also says that the schematics, written with ng, carry about 10 % less gate and
20 % less drain capacitance on their fingered devices than the drawn fingers do: part of every
schematic-to-extraction move.

## Failure 6 (build): two layout runs at once broke each other

Cause: in the first `.ci/run` with the faults planted in the layout (run M, 01:20 UTC), signoff
built two faulty copies side by side (`make extracted` and `make model-step`); the kit's PCell
library, on import, writes `bondpad_code_pre.py` into the temporary folder and removes it, and one
run removed the other's: "FileNotFoundError: /tmp/bondpad_code_pre.py", the build failed, and
signoff counted the fault as not caught.
Fix: layout/comparator.py gives each run a temporary folder of its own before it imports the
library (and removes it at exit).

## Failure 7: O1 and O2 unequal, from their tracks and a latch half out of place (design review F5)

Cause: the gap's lines ran O2B (right half only), O1, O2, O1B (left half only) from the NMOS up.
O2 on the higher track took 0.096 fF more from CLK than O1 (0.267 against 0.170 fF) and was
0.13 fF heavier; O1B on the top track loaded DP's buffer 0.23 fF more than O2B did DN's (1.865
against 1.631 fF): about -7 mV of offset common to the seven (doc/notes/comparator.md, failure
18), absorbed by the unequal pairs. Swapping only the two tracks' heights (an experiment on cmp_p150's
extraction) moved the CLK coupling with them (O1 0.267, O2 0.170 fF): it follows the track. A check of
the layout against its mirror image (KLayout, each layer XOR its mirror about x = 0) found the
latch block's left half 0.06 um further from the axis than the right (each left column was
placed by its width with the right half's 0.06 um margin on its inner side), besides the
crossings. Magic itself is symmetric: the mirrored GDS extracted to the same figures.
Fix: O1 and O2 swap tracks beside the axis (O1 low on the left, high on the right), O1B and O2B
lie on one track as mirror images, and each column's inner edge stands at the same distance from
the axis on both halves. The crossing: O1 steps up on Metal2 at x = -0.35 um, O2 leaves its high
track at -0.85 um and passes under O1 in Metal1 on the low track to +0.105 um, just right of CLK's
Metal3, which crosses each net's Metal2 once; a Metal1 piece on O1's step (joined at its top) weighs
as O2's Metal1 does. Tried first on cmp_p150's extraction: the crossing at the axis as the S lines'
(O1 6.713, O2 6.759 fF; CLK 0.231, 0.202 fF), the same with the step 0.44 um left of the axis
(-0.047 and +0.023 fF), each with and without the Metal1 piece (with it at the axis: -0.008 and
+0.034 fF); the one kept gives -0.009
and +0.028 fF in all seven (table above). Its first placement, the piece's via 0.165 um from O2's
via pad, failed DRC (M2.b).

## Failure 8 (bench, signoff): the wiring's capacitance corner in a form that signoff reads

Cause: design review F2: the merged extractions kept Magic's plain values, so the drawn wiring
stayed nominal at wcs and bcs. Written as `Cw0 CLK INN c={1.534e-17*cap_cpara}` (the kit's own
form inside cparasitic), `signoff run signoff/cmp_p50.toml` (06:11 UTC) failed pex and spec:
"cannot read the value in 'Cw0 CLK INN c={1.534e-17*cap_cpara}'"; as `{1.534e-17*cap_cpara}` the
same; as a kit cparasitic instance (`XCw0 CLK INN cparasitic c=1.534e-17`): "is not an extraction
of this cell: XCw0 is no kit device, resistor or capacitor".
Fix: `Cw0 CLK INN 1.534e-17 m={cap_cpara}`, ngspice's multiplier on a capacitor. signoff reads
the value (pex: 153.3 fF of wiring for cmp_p50, Magic's) and passes pex, LVS and the bench; the
factor reaches the simulation: an RC of 1 kohm and 1 pF so written, in a subcircuit under the
kit's cornerCAP.lib, gave 1.000, 1.100 and 0.900 ns at cap_typ, cap_wcs and cap_bcs (ngspice,
06:12 UTC); cmp_m150's own bench at commit 6d61e05's layout with the plain values and with the
factor (06:15 UTC): at slow -119.94 -> -120.69 mV and 1.168 -> 1.185 ns, at fast -194.31 ->
-193.06 mV and 0.562 -> 0.553 ns, at tt the same -155.19 mV (the design review's check on the
earlier layout: -128.56 -> -129.94 and -205.31 -> -203.56 mV). On the seven at commit 0d38ac7
(`signoff sim signoff/reach/argel_reach.toml reach`, the merged netlists with and without the
factor, 07:02 to 07:04 UTC) the factor moves the thresholds at codes -8 and +7 away from zero by
0.25 to 1.25 mV at slow and toward zero by 0.25 to 1.5 mV at fast, cmp_z0's by 0.25 mV at most:
the least reach (row trim_reach's figure) 32.625 -> 33.125 mV at slow and 27.875 -> 29.375 mV at
fast. signoff's own capacitance figure stays Magic's nominal value (its rule: at least half of
it).

## Failure 9: the X straps' heights

Cause: the lower X strap took 0.06 fF more from CLK than the upper one in every comparator; it
follows the strap (cmp_z0 with X2 on the lower strap, 06:21 UTC: X2 0.573, X1 0.512 fF). In the
unequal pairs it adds to the difference the devices make (X_n on the narrow device and the dummy,
X_w on the wide device), which the re-centring absorbs; in cmp_z0 it was the rest of its offset
(code 0 at -40 and 105 C midway at -2.0 mV from ideal where -delta/2 is about -4 mV: make centre,
06:19 UTC).
Fix (cmp_z0): its X straps swap tracks at the axis as the O lines do (the same crossing), which
its row leaves free (its devices start 1.4 um from the axis): X1 6.597, X2 6.577 fF, CLK 0.573
and 0.569 fF. Not done for the unequal pairs: the narrow device's drain stripe on the axis rises
to its strap where the crossing would be (Not done yet).

## Failure 10: cmp_z0's inner sources off their line

Cause: with no block on the axis, cmp_z0's inner INP blocks put an S1 source stripe 0.3 um from
the axis, inside the end of the left half's short SC line (drawn from 0.5 um outward): the stripe's
via pad stood alone (DRC M2.d and M2.b at (-0.3, 9)) and LVS found S1 in two pieces.
Fix: each SC line reaches the innermost via on it.

## Failure 11: the output buffers resized (design review F1), and fingers that did not pair up

The comparators' first output inverter became NMOS 1.5/0.3 um (two fingers of 0.75 um) against
PMOS 0.6/0.13 um, the second NMOS 1/0.13 um (two of 0.5) against PMOS 0.5/0.13 um (two of 0.25)
(doc/notes/comparator.md, failure 21): both columns widen, the latch block by 1.48 um a half, and
the wings and the bases' resistors move out with it (47.42 um wide, 44.46 before).
Failure: the script joined each NMOS finger to the PMOS finger above it (one poly line a finger
pair). For the first buffer that leaves the NMOS's second finger unjoined (the two differ in
count and length); for the second, whose counts and lengths agree, the PMOS's 0.25 um fingers
stand at a wider pitch (the PCell widens a narrow finger's contact area) and the inner pair's
jog left a 0.06 um poly notch: DRC Gat.a and Gat.b at (-10.515, 14.785) and (10.515, 14.785)
(`signoff run signoff/cmp_p50.toml`, 08:50 UTC).
Fix: a column's fingers pair up only when they are as many, as long and at the same x
(same_fingers, on the placed devices); otherwise every NMOS finger runs up and every PMOS finger
down to a poly bar across the column at the gate contacts' row. The PMOS's outer finger sits over
the NMOS's outer finger at its outer edge, the left edges on the left half and the right edges on
the right (it had been the left edges on both: unequal lengths would have broken the mirror).
Checks (working tree of commit 5987091 at the re-centred sizes): `make extracted` (09:01:16 UTC,
in `make centre`) and `signoff run signoff/cmp_<cell>.toml` for each (09:01:49 to 09:02:45 UTC):
DRC 0, LVS match (57 devices, 56 for cmp_z0) and the row decide met on all seven, the layout
fault caught by LVS of cmp_p150; 122 MOS fingers a cell in Magic's extraction (120 for cmp_z0),
55 devices merged (54). The wiring, fF (meas/wiring.py):

| cell | O1, O2 | CLK to O1, O2 | X1, X2 | S1, S2 | O1B, O2B |
|---|---|---|---|---|---|
| cmp_m150 | 7.251, 7.258 (-0.008) | 0.232, 0.204 (+0.028) | 6.371, 6.477 (-0.105) | 16.37, 16.93 (-0.56) | 2.108, 2.108 (+0.001) |
| cmp_m100 | 7.250, 7.258 (-0.008) | the same | 6.245, 6.419 (-0.174) | 16.21, 16.77 (-0.55) | the same |
| cmp_m50 | 7.248, 7.255 (-0.008) | the same | 6.276, 6.492 (-0.216) | 16.15, 16.78 (-0.62) | 2.108, 2.108 (0.000) |
| cmp_z0 | 7.250, 7.258 (-0.008) | the same | 6.599, 6.579 (+0.020) | 15.96, 16.26 (-0.31) | the same |
| cmp_p50 | 7.249, 7.256 (-0.008) | the same | 6.493, 6.273 (+0.221) | 16.57, 16.34 (+0.23) | the same |
| cmp_p100 | 7.252, 7.259 (-0.008) | the same | 6.420, 6.241 (+0.179) | 16.55, 16.41 (+0.14) | 2.109, 2.108 (+0.001) |
| cmp_p150 | 7.252, 7.259 (-0.008) | the same | 6.475, 6.365 (+0.110) | 16.71, 16.56 (+0.15) | the same |

O1 and O2 carry 0.32 fF more wiring each than before (the buffers' wider gates and longer O
lines) and stay within 0.008 fF of each other, their CLK couplings within 0.028 fF as before;
O1B and O2B 2.11 fF each (1.64 before), equal.
The planted faults' patches applied with line offsets on the new script and netlists; re-made to
apply exactly (the same faults, line numbers only), each caught by its own test (doc/notes/
comparator.md, failure 21).

## Not done yet

- Design review E5 asked this list to be mended. Done since the first cut: every comparator is
  re-centred on its own extraction (doc/notes/comparator.md, failure 18); every bench simulates
  the seven extractions (layout keys in signoff/argel.toml); the mismatch bench runs on the
  extraction of cmp_p150 (rows untrimmed_outer_mismatch, outer_offset_sigma and
  outer_window_3sigma); the trim curves of all seven extractions come from flash at every corner.
- The systematic offsets of the drawn lines (failures 7 and 9): what remains is printed by `make
  extracted` (table above): O1 takes 0.028 fF more from CLK than O2 (the crossing; within the
  0.05 fF kept); in the six unequal pairs the X straps sit at two heights (the lower takes
  0.067 fF more from CLK) and X1, X2 and S1, S2 differ by 0.1 to 0.55 fF with the devices on
  them, which their sizing absorbs. Swapping the X straps at the axis there would need the narrow
  device off the axis (its drain stripe rises there) or a crossing between blocks (0.3 um apart).
- The trim lines' wiring (7.9 to 23.7 fF) is not in proportion to their weights: it adds about
  30 % to the weight-0 lines' decoupling and 8 % to weight 3's; the carry step stays within 9 % of
  its neighbours (row trim_carry).
- No LEF. Antenna and density rules not run. The other blocks (SR latch, clock driver, encoder)
  are not drawn (the macro's layout, after the auxiliary SAR).
