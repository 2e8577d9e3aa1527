# Layout of cmp_p150: floorplan, checks, and failures met

`layout/cmp_p150.py` draws the outer comparator from the kit's SG13_dev PCells (nmos, pmos), one
at a time, and wires it by hand: a device table and the rows' order at the top, then each row
placed and wired in turn. `make layout` writes `build/gds/cmp_p150.gds`, and
`$PYTHON_EXE layout/cmp_p150.py --png doc/plots/cmp_p150_layout.png` draws the picture. The cell is
40.74 x 21.05 um (858 um2). It was drawn from the cell as it stood when this note was written
(60 MOS, with the trim bits' complements made by four minimum inverters).

![layout](../plots/cmp_p150_layout.png)

## Floorplan

From bottom to top. The cell is a mirror image about x = 0: side 1 (INP, S1, X1, O1) is on the left.
Only the unequal pair and the two smallest trim weights break the symmetry.

| band | what | why |
|---|---|---|
| VSS rail | Metal1 on a row of substrate ties (a contact every 0.4 um) | bulk of every NMOS; LU.b |
| trim channel | 8 Metal2 gate lines (T3, T3B, T2, T2B, T1, T1B, T0, T0B), VDD for the bases, CLK for the tail | every unit's gate drops straight down to its line |
| bank row | per half from the axis: tail (4 x 1 um), base (ABBA, 4 x 0.75 um), 16 unit fingers (15 units and one end dummy) on one diffusion | TAIL on one Metal2 strap along the row; a VSS line above it shields the S lines from TAIL's edge |
| channel A | SA, SB (bank drains, full row), SC (pair sources, one short line a half), a VSS shield | see "S lines" |
| pair row | dummy, INN, INP, INN, dummy: 2-finger blocks, each with its drain between its fingers | X1 and X2 on two equal Metal2 straps over the row, each with a VSS line 0.4 um away |
| channel B | INP, INN, VSS (the dummy's gates, the buffers' sources) | |
| latch rows | NMOS, a gap, PMOS in NWell. Per half from the axis: latch (2 x 0.75 um), X precharge, O precharge, first buffer, second buffer, two trim inverters | each column has its NMOS and PMOS on the same poly lines; the drain runs straight through the gap |
| CLK line | Metal2 above the PMOS; the precharge gates are contacted above their PMOS | keeps CLK out of the gap where O1 and O2 run |
| VDD rail | Metal1 on a row of well ties | |

Each row has its sources and drains on one side and its gates on the other, so no two Metal1 lines
meet. Metal3 verticals join the channels:
- CLK, on the axis;
- the latch's sources and the X precharge drains, down to the X straps, in mirror-image pairs;
- SC to SA at the pair's ends;
- VSS and VDD links at both ends;
- the trim inverters' inputs and outputs, down to the trim lines.

**Interleaving.**
- Bank row: slot 0 is one finger at the axis end of each half; slots 1 to 7 are two fingers about
  one drain.
- Left half, from the axis: P0 N1 P2 N2 P3 N3 P3 N3. Right half: N0 P1 P2 N2 P3 N3 P3 N3.
- Weights 2 and 3 are mirror images, so their centroids lie on the axis. Weights 0 and 1 cannot
  be: P0 and N1 sit left, N0 and P1 right, so the two smallest weights' gradients oppose.
- The bases are P N N P in each half, mirrored.
- The pair is one row about a common centroid: the INP block (2 x 1.0 um) on the axis, an INN
  block (2 x 1.23 um) and a dummy block (2 x 0.73 um) either side.
- The dummy drawn as two 2-finger blocks gives X1 exactly X2's drain area: 0.38 um x (1.0 + 2 x 0.73)
  = 0.38 um x 2 x 1.23. X1's drain perimeter is 0.76 um longer.

**S lines.** The banks' drains come up and the pair's sources come down, so no line from below
meets one from above. The two long bank lines swap nets at the axis: S1 is low on the left and
high on the right, S2 the reverse. The crossing is a Metal2 step for S1 and a Metal1 step for S2.
Each net thus has the same wire and the same neighbours.

## Checks (commands and results)

The configuration is `signoff/cmp_p150.toml`: kind analog, the project's three corners, one row
(`decide_ns` at most 1.6 ns), and one planted fault.

While `cells/cmp_p150.spice` still holds its seven `cparasitic` wire loads, LVS refuses them
("the schematic holds ideal elements"). The fault check then fails too, since LVS already fails on
the clean copy. The results below were made with a configuration equal to `signoff/cmp_p150.toml`
except that its schematic was a copy of the cell without those seven lines (under build/, not
committed).

| command | result |
|---|---|
| `make layout` | 0.23 s CPU |
| `signoff run signoff/cmp_p150.toml` (wire loads present) | DRC pass, pex pass (113.1 fF), spec pass; LVS FAIL (the seven wire loads), faults FAIL (LVS already failing); 6.5 s wall, 18.2 s CPU |
| same, on the copy without wire loads | SIGNOFF PASS: DRC 0 violations, LVS "60 devices and 11 ports match", pex 113.1 fF, spec pass, fault caught by LVS; 6.9 s wall, 18.5 s CPU |

DRC is the kit's KLayout decks (main deck and sg13g2_maximal, recommended rules on), as signoff runs
them. Density and antenna rules are not run.

## The bench (benches/cmp_p150_tb.sp)

The drawn comparator alone, fed as the project's block runs are:
- inputs through 100 ohm a side at 0.8 V, with 15 fF of route a side;
- the CLK pin from a kit sg13g2_buf_4 whose input has 80 ps edges;
- each trim pin from a kit sg13g2_inv_1 and 10 fF, at code 0;
- DP and DN each on the A inputs of two kit sg13g2_nand2_2 (5.6 fF each), wired as a NAND latch
  and its mirror. The project's SR latch takes about 11 fF a side.

In one transient, twelve probes bisect +150 +- 256 mV (0.125 mV last step). Then come four
conversions: threshold - 50 mV, + 2 mV (timed), + 50 mV, - 2 mV (timed). The time runs from CLK
crossing 50 % of VDD to DP or DN crossing 10 %. About 5 s of CPU a corner.

| | tt | slow | fast |
|---|---|---|---|
| decide_ns, extracted | 0.562 | 0.983 | 0.444 |
| decide_ns, schematic (cells/, with its wire loads) | 0.501 | 0.852 | 0.413 |
| threshold, extracted (mV) | 131.7 | 105.2 | 160.1 |
| threshold, schematic as written in cells/ | 149.1 | 126.8 | 173.8 |

This bench has no sibling comparators (no kickback replicas), so its thresholds are this bench's
own and are not the project's `flash` figures.

## Failure 1: the first drawn cell read 28 mV low, from CLK coupling into O2 and unequal X and S wiring

The first cut passed DRC and LVS but read 121.4 mV at tt, against 149.1 mV for its schematic.
Experiments on copies of the extracted netlist located the cause: each removed one group of
coupling capacitors and searched again. The numbers are thresholds with that group removed.

| removed from the first extraction | threshold at tt |
|---|---|
| nothing | 121.4 mV |
| CLK to O1 and O2 (0.62 and 1.41 fF) | 163.4 mV |
| all couplings of X1 (5.17 fF) and X2 (3.56 fF) | 91.9 mV |
| all couplings of S1 (13.75 fF) and S2 (12.16 fF) | 111.4 mV |

Sensitivities on the drawn cell at tt, from added capacitors:
- 0.5 fF on X1 gives +10.7 mV; on X2, -9.6 mV; on both, +1.1 mV;
- 0.5 fF on O2 gives -8.4 mV;
- 1 fF on S2 gives -2.0 mV.

So 0.1 fF of imbalance between X1 and X2, or between O1 and O2, moves the threshold by about 2 mV.

Causes:
- the O2 line in the gap ran next to the CLK line;
- the CLK Metal3 ran over one latch half's stripes;
- the X1 strap ran low next to the S1 line and was longer (the dummies at the row's ends);
- the S1 line lay next to TAIL's strap.

Fix (the floorplan above):
- CLK out of the gap, on the axis, with a line of its own above the PMOS;
- latch sources and X precharge on mirror-image Metal3;
- dummy blocks with shared drains;
- equal X straps, each 0.4 um from a VSS line;
- S lines that swap at the axis;
- a VSS shield over TAIL;
- gap lines ordered so that O1 and O2 lie only next to each other.

After the fix the wiring reads: X1 5.99 fF, X2 5.97 fF; O1 4.33 fF, O2 4.46 fF (about 2 mV);
S1 16.53 fF, S2 16.14 fF.

## Failure 2 (open, for the netlist): fingering moves the threshold; the schematic does not state it

After the fix the drawn cell reads 131.7 mV at tt, still 17 mV under the schematic as written.

| schematic, at tt | threshold |
|---|---|
| as written in cells/ (one finger per device, estimated junctions, wire loads) | 149.1 mV |
| without its wire loads | 143.6 mV |
| with the drawn fingers as `ng` (XM1 2, XM2 4, XMD 4, latch 2, bases 4, tail 4), no wire loads | 124.3 mV |
| with the drawn fingers and its wire loads | 129.9 mV |
| extracted | 131.7 mV |

Once the schematic says how the devices are drawn, it agrees with the extraction within 2 mV. The
shift comes from the kit model's width dependence: INP and INN in 1.0 and 1.23 um fingers, not
2.0 and 4.92 um single fingers. It is not the wiring. A common-centroid pair cannot be drawn as the
written single fingers.

Fix, in the netlist: state the drawn `ng` and re-centre the pair on it. For scale, with `ng` and
the wire loads, a dummy 1 um wider (3.92 um) raised the threshold from 129.9 to 141.2 mV at tt. The
extraction then carries the layout's own junctions and wiring.

## Other failures met while drawing (all fixed)

| seen | cause | fix |
|---|---|---|
| DRC M1.d (16) | the units' TAIL stripes, 0.33 um tall, under Metal1's 0.09 um2 | stripes lengthened downward between the gate contacts |
| DRC M1.b, V1.b on S2 | the base's and the pair's stripes landed 0.165 um apart on one line | a line that lands within 0.5 um of a via1 on the same line is bridged on Metal1 |
| LVS: an X1 source floating | that bridge also joined lines to a via2, which has no Metal1 | bridge to via1s only |
| LVS: DP-DN and CLK-VDD shorted | the "toward the row's end" sign was reversed: gate contacts on the drain side | sign fixed |
| DRC metal2 off grid | a line stretched to its minimum length about a centre at 2.5 nm | every box snapped to the 5 nm grid |
| DRC M1.b notch | 0.125 um of 0.16 um line between a 0.26 um contact pad and a 0.21 um via pad | that line drawn as wide as the pad |
| DRC M1.b | the S crossing's via pad 0.155 um above a tail stripe | channel A raised 0.1 um |

## Not done yet

- The project's benches still simulate the schematic. The layout key in signoff/argel.toml and the
  pending rows are the project's files.
- No LEF.
- No mismatch run on the extraction.
- Antenna and density rules not run.
- The trim inverters sit at the ends of the latch rows, above the banks' outer ends, not in the
  bank row itself.
- The space above the banks' outer ends is free for the new netlist's second inverters and the
  lines' decoupling.
