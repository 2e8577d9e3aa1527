# Datasheet measurements without the model: methods and failures met

Four measurements for the datasheet, each a make target outside CI (doc/datasheet.md gives the
figures with their runs):

| target | configuration | bench | corner(s) | CPU (measured, `/usr/bin/time`) |
|---|---|---|---|---|
| `make supply-table` | signoff/supply/argel_supply.toml | benches/supply.py (command) | tt | 544 s user (9.1 min), 4 min wall on three workers |
| `make noise` | signoff/noise/argel_noise.toml | benches/noise.sp, post benches/noise_post.py | tt, slow, fast | 32 to 35 s user, all three |
| `make resolve-od` | signoff/resolve_od/argel_resolve_od.toml | benches/resolve_od.sp, post benches/resolve_od_post.py | slow | 92 s user |
| (`make bench BENCH=power CORNER=tt`) | signoff/argel.toml | benches/power.sp | tt | 39 s user |

Each configuration includes signoff/argel.toml and adds one bench and one stretch row (it gates
nothing); CI does not run them (it runs signoff/*.toml only).

## Methods in short

- **supply** (design review D5): at tt, the seven 16-code curves at 1.2 V and 27 C (block runs, as
  flash's), the fused code the nearest to each ideal (`supply.fuse_codes`, meas.curve.nearest_code;
  the one function to switch to the model's trim search), then each threshold at its fused code at
  eight conditions, each by a block run's first-code search (ideal +-256 mV, 0.25 mV). The supply
  override is `vdd=` of argelsim.block_deck/search: the supply source, the clock's swing, the trim
  drivers' levels and the decision level; the input's common mode stays 0.8 V, as every bench
  holds it. Block runs lie within 2.5 mV of the whole circuit (row block_agreement).
- **noise**: ngspice has no periodic noise analysis; the estimate freezes the extracted cmp_p150 in
  its integration phase (CLK high, O1 and O2 held at VDD so that the latch does not regenerate, X1
  and X2 held at VDD - 0.15 V), finds the input that balances the two branch currents and the
  transconductance G = d(I1 - I2)/dVd there, and takes .noise of I1 - I2. The output noise is
  integrated with the integration window's weight sinc^2(pi f T) and referred to the input through
  G; the integration nodes' reset noise kT/C_X is added. T (CKI at VDD/2 to the outputs' mean 50 mV
  below VDD) and C_X (branch current over the X nodes' slope) come from a transient of the block
  run in the same deck, at reltol 1e-4 and a 5 ps largest step (at the block runs' 1e-3, C_X
  read 7 % higher and the estimate 0.3 % higher). meas/noise.py has the equations.
- **resolve_od**: resolve.sp's method at 0.5, 1, 2, 5, 10 and 20 mV, the threshold met from below
  and from above each to 0.0625 mV, in one transient at reltol 1e-4 and a 20 ps largest step.

## Assumptions of the noise estimate (stated with the figure)

1. The integration phase stands for the decision: noise entering after it (the latch's devices
   during regeneration, the outputs' own reset noise) is divided by the integration's gain G T /
   C_X (about 5 at tt: 516 uS x 123 ps / 12.7 fF) and left out.
2. The frozen state stands for the whole window: the pair is in saturation at the held X level.
   Held at VDD - 0.05, - 0.15 and - 0.3 V (tt and slow), G and the noise density moved by under
   1 %. At the dynamic threshold's input (162 mV at tt, code 0) instead of the frozen balance
   (205 mV) G moved by 0.4 % and the density by 0.2 %.
3. The window ends when the latch's NMOS conduct (phase 1 only). The signal and the noise both keep
   integrating for part of the next phase, so a longer window would give a smaller figure: this
   one is the larger (conservative) choice.
4. Flicker noise is integrated from 1 kHz (the spectrum's start); below it, it is a drift that the
   offset trim does not see either. Its share of the integrated variance is 1 to 2 %.
5. The input source's 100 ohm a side and the macro's MIM decoupling are in the circuit, so their
   noise is included (negligible).

## Failure 1 (bench): .noise ran with no data

Cause: the noise deck's first cut put `save v(cki) ...` (the transient's vectors) at the top of
its control block; `save` applies to every later analysis, so the noise analysis had nothing to
save and ngspice stopped ("no data saved for Noise analysis; analysis not run"); signoff voided the
run and printed no figure. Fix: no `save` before the DC sweep and the noise analysis; the
selective `save` stands just before the transient.

## Failure 2: the first frozen state was not the integration phase

Cause: with only the outputs held at VDD, the latch's NMOS (gate at VDD) carried the branch current
and set X1 and X2 at about 0.4 V: the input pair's drain-source voltage was 0.3 V, in triode, and
its currents balanced at 220 mV of input, far from any dynamic threshold. In a transient the X nodes
fall from VDD to about VDD - 0.3 V while the pair integrates, in saturation.
Fix: X1 and X2 held too, at VDD - 0.15 V (the mid-point of that fall); the latch's NMOS are then
off (gate-source 0.15 V). The balance moved to 205 mV at tt; G and the density hardly depend on the
held level (assumption 2).

## Failure 3 (bench): resolve times at small overdrive depend on the numerics

Cause: the first cut of resolve_od ran at resolve.sp's reltol 1e-3 and 100 ps; the slower
direction then read 1.259 ns at 2 mV. At small overdrives the regeneration starts from a tiny
imbalance, and the integration error shows. The same deck at slow (rising / slower times):

| reltol, largest step | threshold (mV) | 0.5 mV | 2 mV | 20 mV | CPU |
|---|---|---|---|---|---|
| 1e-3, 100 ps (resolve.sp's) | 127.5 | 1.438 ns | 1.259 ns | 1.036 ns | 28 s |
| 1e-4, 50 ps | 129.03 | 1.454 ns | 1.289 ns | 1.031 ns | 64 s |
| 1e-4, 20 ps | 129.03 | 1.477 ns | 1.304 ns | 1.031 ns | 74 s |
| 3e-5, 20 ps | 129.09 | 1.476 ns | 1.303 ns | 1.031 ns | 96 s |

Fix: reltol 1e-4 and 20 ps (within 2 ps of 3e-5). The locked resolve_time row's deck
(benches/resolve.sp, not this work's to change) reads 45 ps short of the converged figure at 2 mV:
1.259 against 1.304 ns, still 0.70 ns inside its 2.0 ns limit.

## Failure 4 (process): four ngspice processes for a moment

Cause: a trial of resolve_od was started by hand while the supply bench ran its three block-run
workers, four processes against this work's limit of three. Fix: the trial was stopped (its own
process id) within seconds and run after the supply bench ended; benches/supply.py runs at most
three workers (WORKERS, a test holds it), and the targets run one after another.

## Failure 5 (bench, known): a block run stopped short at 1.32 V 105 C

Cause: in each of the three supply runs, cmp_m100's block run at 1.32 V and 105 C stopped with
"Timestep too small ... node inp" at 31.6 ns, the knife-edge numerical stop of
doc/notes/comparator.md, failure 9.
Fix: none needed: argelsim.run ran the deck again with a 40 ps step and said so in a line of the
bench's log ('# block_cmp_m100: transient stopped short; run again with a 40p step'); the retry
finished and its threshold stands in the table. A second stop would have failed the bench.

## Finding (open): a fused code does not hold over supply and temperature (design review D5)

Not a bench failure: the figure the review asked for. Fused at 1.2 V and 27 C, the worst threshold
lies 34.6 mV from ideal (cmp_p150 at 1.32 V, 105 C) against the stretch limit of 25 mV that the
specification sets for 105 C alone (row drift_105c; this bench's 105 C column, 26.1 mV, equals
the drift bench's figure). The move is almost all a gain: fitted per condition as offset + scale x
threshold (supply.gain_fit, printed by the bench), the seven moves have offsets within 0.5 mV and
residuals within 2.8 mV, and the scale
is -6.9 % / +5.4 % at 1.08 / 1.32 V (27 C), -11.5 % / +16.2 % at -40 / 105 C (1.2 V), and -18.9 %
to +21.2 % at the corners of both. The built-in thresholds scale with the input pair's overdrive,
which rises with temperature and supply; the trim step moves with it. The datasheet states it as a
full-scale (gain) drift; reducing it (design review D5's second part) is a circuit change not made
here.
