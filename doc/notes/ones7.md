# ones7: the thermometer encoder (Wallace-tree ones-counter)

Cells: `cells/full_adder.spice` (one-bit full adder built from kit standard cells) and
`cells/ones7.spice` (four of them: FA(D0,D1,D2), FA(D3,D4,D5), FA(ps1,ps2,D6) -> S0, and
FA(pc1,pc2,pc3) -> S1, S2). Bench: `benches/ones7_tb.sp`.

## Mapping and why
S = xnor(xnor(A,B), CI); CO = nand2_2(nand2(A,B), o21ai(A,B,CI)). That is 2 sg13g2_xnor2_1,
sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_2: 34 devices, 136 in ones7.
- I chose xnor2_1 over xor2_1. When exactly one input is high, xor2_1 pulls its output up
  through two 1.12 um PMOS in series. Most of xnor2_1's rising edges go through a single PMOS.
- The carry does not wait for the propagate term. A, B and CI each reach CO through two
  simple gates, and CI uses the o21ai's fast B1 input.
- CO drives the next adder's three gates plus a wire, so its last nand is the kit's x2 cell.
- pc3 is the latest input to FA4, so it goes on CI, the fast input. D6 is the earliest input
  to FA3, so it goes on CI there.

Wire loads (kit `cparasitic`): 2 fF on each of the adder's inner nets (about 15 um of row) and
3 fF on each net between adders (15-30 um of Metal2 across a row of about 60 um).

## Bench
- Inputs: seven PWL sources with 80 ps edges drive kit sg13g2_inv_1 cells, whose outputs are
  D0..D6.
- Vectors: 131 vectors of tv each (tv = 2 ns by default since the bench joined signoff/argel.toml with the row encoder_codes; the figures below were taken at 1 ns and at 2 ns with `--at tv=...`). The first
  128 are in Gray order, then 0, 127, 0 (all seven inputs rising together, then falling).
- Loads: each S pin drives an sg13g2_inv_1 plus 10 fF.
- Code check: the code is sampled 20 ps before the end of each window. It must equal the
  popcount, and every bit must be within 10 % of its rail. The D inputs are checked against
  the vector list in the same way.
- `delay_max_ps`: the first 50 % crossing of any input to the last 50 % crossing of any
  output, on a 1 ps grid, glitches included. A window that did not settle counts as a whole
  window (a lower bound).
- Energy: `energy_fj` is the charge drawn by the encoder's own supply pin times vdd, averaged
  over the 130 windows that each hold one transition. `energy_all7_fj` is the mean of the two
  all-seven windows.
- Run cost: about 20 s of CPU per corner.
- Time step: the maximum internal step is 20 ps. At 5 ps, the tt figures moved by 3 ps and
  0.3 %.

## Measured (schematic, signoff sim, bench ones7_tb)
| corner | tv | code_errors | delay_max_ps | energy_fj | energy_all7_fj |
|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 1 ns | 0 | 650 | 120.8 | 228.6 |
| slow (ss, 1.08 V, -40 C) | 1 ns | 114 | >= 1000 (does not settle) | 96.5 | 182.9 |
| slow | 2 ns | 0 | 1036 | 96.8 | 183.3 |
| fast (ff, 1.32 V, 105 C) | 1 ns | 0 | 473 | 151.5 | 290.1 |

At tt, the worst window is 71 -> 70 (D0 falls).

Budgets:
- Energy (<= 1 pJ per conversion at tt with all seven inputs toggling) is met: 229 fJ.
- Delay (<= 600 ps at slow) is NOT met: 1036 ps. The encoder does not settle within a 1 ns
  vector at slow, although every code is right once it has 2 ns.

Why the delay misses: the Wallace tree puts four xor levels on S0 (two per adder rank), and
an equivalent depth on S1 and S2. A single kit xnor2_1 or xor2_1 takes 140-220 ps at slow into
8 fF plus an inv_1 (every arc, measured with a separate ngspice script that was not kept). Four of them already exceed 600 ps. Options
that need a decision on the encoder's architecture:
- a 3-level parity tree for S0;
- dual-rail sums from a22oi (one complex stage per xor level, about twice the devices and new
  full_adder ports);
- a delay budget that reflects this depth (about 1.1 ns at slow).

## Design failures met
1. Inner nets named `s1`, `s2` in ones7 were the ports `S1`, `S2`. SPICE names are not case
   sensitive, so FA1's sum was shorted to the output S1 (113 wrong codes at tt). Fix: the inner
   nets are now `ps*` and `pc*`.
2. The first mapping (2 xor2_1 + 3 nand2_1, 32 devices) was too slow: 783 ps at tt and 1284 ps
   at slow (tv = 2 ns), and its codes were not at the rails 20 ps before the end of a 1 ns
   vector at tt. The cause is xor2_1's series-PMOS rise and a carry that waits for the xor.
   Fix: the xnor + o21ai mapping above (683 ps at tt, 1095 ps at slow). The x2 carry nand
   brought this to 650 ps and 1036 ps. This reduces the miss but does not remove it; see above.
3. Bench: in the ngspice control language, `let b = v(x) > 0.5` is an output redirection, not
   a comparison. It wrote a file named `0.5`. Fix: use `gt` / `lt` / `ne`.
