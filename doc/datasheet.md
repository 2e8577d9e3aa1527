# Argel datasheet (the seven comparators extracted, the rest from netlists)

Trimmed, reference-less 3-bit flash ADC hard macro, IHP SG13G2, 1.2 V. The seven comparators are
drawn (layout/comparator.py) and simulated from their extractions; the SR latches, the clock
driver and the encoder from their hand-written netlists, with estimated wire loads. Every figure
below comes from run M2 of the README (`.ci/run` from a fresh clone of commit 2acf00a, 2026-12-23
01:40 UTC) unless another run is named, and each says whether it comes from the transistors
(extracted) or from the real-number model (`model/argel_model.sv`, with the parameters of the same
run's block runs at that corner).

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V (typical 1.2 V) |
| temperature | -40 to 105 C |
| conversion rate | 200 MS/s (CLK 50 % duty), one conversion of latency |
| input | differential, 0.4 V peak-to-peak full scale at 0.8 V common mode; 1 LSB = 50 mV |
| source impedance assumed | 100 ohm a side; the macro holds about 2 pF (MIM, 36.5 x 36.5 um) a side on each input |
| trim | 7 x 4-bit two's-complement codes (pins, from fuses), TRIMk_3 is the sign |

## Pins

`VINP VINN CLK TRIM0_0 ... TRIM6_3 THERM0 ... THERM6 CODE0 CODE1 CODE2 VDD VSS`.
THERMk = 1 when VINP - VINN > (k - 3) x 50 mV; CODE = number of ones of THERM (CODE0 LSB).
THERM and CODE change after a rising CLK edge and are captured at the next one.

## Trim code

TRIMk[3:0] is a two's-complement code C from -8 (1000) to +7 (0111). **A positive code lowers the
threshold** (the comparator decides 1 at a lower VINP - VINN); each code moves it by one step:

| | tt (1.2 V, 27 C) | slow (ss, 1.08 V, -40 C) | fast (ff, 1.32 V, 105 C) |
|---|---|---|---|
| step, smallest to largest over the seven comparators | 9.6 to 14.4 mV | 6.9 to 10.6 mV | 9.9 to 15.4 mV |
| range from code 0, least of the seven: code -8 / code +7 | +82.0 / -75.1 mV | +62.0 / -55.9 mV | +86.5 / -79.4 mV |
| step at the carry (code -1 to 0) against its neighbours, worst | 4.6 % | 9.8 % | 4.9 % |

Every curve is monotonic at every corner. The step depends on supply and temperature, so a code
fused at one condition moves the threshold at another (design review D5): see "A fused code over
supply and temperature" below.

## Characteristics (run J)

| characteristic | tt | slow (ss 1.08 V -40 C) | fast (ff 1.32 V 105 C) |
|---|---|---|---|
| missing codes and backward steps, 256-step ramp, trimmed | 0 | 0 | 0 |
| worst transition error after trim (the search's codes on the model; extracted, bound) | 7.03 mV | 3.91 mV | 7.03 mV |
| ENOB after trim, 19 MHz sine at -0.5 dBFS, 4096 coherent conversions (model) | 2.988 bits | 3.001 bits | 2.987 bits |
| trim search: conversions from start to done (model) | 1037 | 1037 | 1037 |
| model against transistors, worst of the seven trimmed transitions (bound) | 3.33 mV | 2.31 mV | 3.12 mV |
| decision delay, CLK pin to THERM, 20 mV past threshold (seven comparators) | 0.567 to 0.619 ns | 0.878 to 0.931 ns | 0.435 to 0.489 ns |
| aperture after the CLK pin's edge | +27 to +47 ps | +89 to +114 ps | +14 to +23 ps |
| THERM and CODE settled after the rising CLK edge, latest | 1.511 ns | 2.362 ns | 1.034 ns |
| THERM and CODE unchanged after the rising CLK edge, at least (hold) | 0.575 ns | 0.921 ns | 0.446 ns |
| at the consumer's capture edge (the next rising CLK): setup available / hold available | 3.49 / 0.575 ns | 2.63 / 0.921 ns | 3.94 / 0.446 ns |
| resolve time of the outer comparator, 2 mV past threshold (reltol 1e-4, 20 ps) | | 1.299 ns (1.304 ns in `make resolve-od`, 20:19 UTC, below) | |
| power at 200 MS/s, worst activity | 0.381 mW | | |
| energy per conversion (power / 200 MS/s), worst activity | 1.91 pJ | | |
| Walden figure of merit, P / (2^ENOB fs), worst activity (power extracted, ENOB model) | 240 fJ per conversion step | | |
| supply current, clock stopped low / high | 0.87 / 0.17 uA | | |
| input-referred noise of the outer comparator, an estimate from .noise (`make noise`, 20:19 UTC, below) | 0.56 mV rms | 0.42 mV rms | 0.75 mV rms |

Untrimmed outer (+150 mV) comparator at slow, 40 mismatch samples at each temperature: -40 C
mean -22.1 mV, sigma 10.4 mV, range -49.75 to -0.25 mV; 105 C mean +16.2 mV, sigma 12.1 mV,
range -15.75 to +40.25 mV (run C; run J gave the same extremes). Trimmed on 80 mismatched dies
(40 at slow, 40 at fast) by the trim search on each die's own partial model (`make
trim-mismatch`, runs of 20:02 and 20:30 UTC): worst error 6.63 mV, sigma 1.89 mV at slow and 3.47
mV at fast (block runs). Trimmed at 27 C, worst threshold error at 105 C (tt): 26.1 mV (block
runs; the stretch goal of 25 mV is missed).

## Trimming in production

The trim search (`rtl/trim_search.sv`; ports clk, rst_n, start, stair[7:0], therm[6:0],
trim[27:0], busy, done) runs on the tester with the converter: the tester steps the input over a
256-step staircase (step i at -200 + (i + 0.5) 1.5625 mV, any starting step, wrapping) and presents
the step's index on `stair`; the search reads THERM one conversion later, by successive
approximation on u = C + 8 in four passes of 259 conversions (two after each code change are not
counted), and returns each comparator's code nearer its ideal transition (design review R3):
1037 conversions at 200 MS/s, 5.2 us, or 1297 when a comparator ends at code -8 (one more pass).
The codes stay in its register until the next start; the fuses take them from there. Routed
through the kit's OpenROAD flow (run J): 2637 cells, setup slack +0.805 ns at the slow corner and
hold slack +0.108 ns at the fast one at 200 MHz with a 5 % derate, THERM taken 2.6 ns after CLK at
most and 0.15 ns at least.

## Transfer function and spectrum (model, tt)

![transfer function, tt](plots/transfer_tt.png)
![spectrum of the 19 MHz sine, tt](plots/spectrum_tt.png)

The model at tt with the search's codes (-3 -1 -1 0 0 0 +1), from run J's flash folder
(`doc/plots/model_plots.py`): the transfer function on its 0.05 mV staircase, and the spectrum of
4096 coherent conversions of the 18.99 MHz sine at -0.5 dBFS, ENOB 2.99 bits (an ideal 3-bit
quantiser gives 3.02 on this test). The model holds no noise (the comparator's noise, an
estimate below, is 0.4 to 0.75 mV rms, a hundredth of an LSB) and no growth of the decision
delay at small overdrive (below).

## Trim curves

![trim curves, tt](plots/trim_curves_tt.png)
![trim curves, slow](plots/trim_curves_slow.png)

`doc/plots/trim_curves.py` draws these from the flash bench's `flash.json` of run C (run J's
curves are the same).

## Supply current and energy per conversion

`benches/power.sp` (the whole converter on transistors, cmp_p150 extracted, the rest from
netlists), run `signoff sim signoff/argel.toml power --corner tt` at 2026-12-22 19:21:46 UTC
(39 CPU-seconds), with the same figures as run C:

| tt, 1.2 V, 27 C | value |
|---|---|
| power at 200 MS/s, worst activity (input alternating between codes 0 and 7: every comparator, latch and encoder output toggles) | 0.3812 mW |
| energy per conversion at that activity (power / 200 MS/s) | 1.91 pJ |
| supply current, clock stopped low (comparators precharged) | 0.866 uA |
| supply current, clock stopped high (comparators decided) | 0.167 uA |

The stopped currents are leakage: the converter draws no static current. They are read from the
same transient, 11 to 26 ns after the clock stops (an operating point would leave the latches
metastable).

## A fused code over supply and temperature (design review D5)

The product's user trims once. At process tt each comparator is trimmed at 1.2 V and 27 C as the
flash bench trims (its 16-code block-run curve with the timing figures, the model built from
them, and the trim search rtl/trim_search.sv on the model), and then each threshold at that fused
code is searched again (block runs) at the other supplies and temperatures. Run: `make
supply-table` (`signoff sim signoff/supply/argel_supply.toml supply --corner tt`, then the plot),
2026-12-22 20:58 to 21:01:42 UTC, 10.8 CPU-minutes; cmp_p150 extracted, the rest from netlists;
block runs, which lie within 2.5 mV of the whole circuit (row block_agreement). One block run
(cmp_m100 at 1.32 V, 105 C) stopped short and ran again with a 40 ps step, as the benches do.
Earlier runs with the code nearest the ideal on the curve in place of the search (20:14:39 and
20:44:03 UTC) picked the same seven codes and gave the same table.

Threshold at the fused code less the ideal, mV:

| comparator (code) | 1.2 V 27 C (trim) | 1.08 V 27 C | 1.32 V 27 C | 1.2 V -40 C | 1.2 V 105 C | 1.08 V -40 C | 1.08 V 105 C | 1.32 V -40 C | 1.32 V 105 C |
|---|---|---|---|---|---|---|---|---|---|
| cmp_m150 (-3) | +1.75 | +11.62 | -6.62 | +18.62 | -23.12 | +29.38 | -12.62 | +10.38 | -30.62 |
| cmp_m100 (-1) | -4.75 | +1.62 | -9.88 | +7.38 | -21.12 | +13.88 | -14.38 | +1.88 | -25.62 |
| cmp_m50 (-1) | -3.25 | -0.12 | -5.88 | +4.38 | -13.38 | +7.88 | -10.12 | +1.88 | -15.88 |
| cmp_z0 (0) | -5.12 | -5.12 | -5.12 | -4.88 | -5.12 | -4.88 | -4.88 | -4.88 | -5.12 |
| cmp_p50 (0) | +3.88 | +0.88 | +6.62 | -3.62 | +14.12 | -7.12 | +10.88 | -0.88 | +16.62 |
| cmp_p100 (0) | +5.38 | -0.62 | +10.88 | -6.38 | +21.88 | -13.12 | +15.38 | -0.88 | +26.62 |
| cmp_p150 (+1) | +2.50 | -10.12 | +10.88 | -14.62 | +26.12 | -27.62 | +12.88 | -5.62 | +34.62 |
| **worst** | 5.38 | 11.62 | 10.88 | 18.62 | 26.12 | 29.38 | 15.38 | 10.38 | **34.62** |
| full-scale change from the trim condition (fit) | | -6.9 % | +5.4 % | -11.5 % | +16.2 % | -18.9 % | +8.9 % | -6.0 % | +21.2 % |

![a fused code over supply and temperature, tt](plots/supply_tt.png)

(`doc/plots/supply.py`, from that run's supply.json, as `make supply-table` ends.)

The worst is 34.6 mV (cmp_p150 at 1.32 V and 105 C), beyond the 25 mV that the specification's
stretch row asks at 105 C alone (the 105 C column, 26.1 mV, is the drift bench's figure). The move
is a gain, not an offset: the built-in thresholds scale with the input pair's overdrive, which
rises with temperature and supply. Fitted per condition as offset plus scale times threshold, the
offsets lie within 0.5 mV and the residuals within 2.8 mV (the bench prints the fit,
supply.gain_fit); the last row gives the scale, that is
the full scale's change (0.4 V nominal). The middle comparator does not move. In the application
the converter behaves as one with a reference that follows temperature (+16 % from 27 to 105 C)
and supply (+5 % from 1.2 to 1.32 V); trimming at the operating temperature, or a gain correction
downstream, removes most of it.

## Input-referred noise (estimate)

**An estimate from .noise, not a measured figure**: ngspice has no periodic noise analysis and its
devices are silent in transient. Run: `make noise` (`signoff sim signoff/noise/argel_noise.toml
noise --corner tt|slow|fast`), 2026-12-22 20:19:54 UTC, 35 CPU-seconds for the three corners,
and again at 20:38:54 UTC on the final deck (comments changed) with the same figures; cmp_p150
extracted, at trim code 0.

| | tt | slow (ss 1.08 V -40 C) | fast (ff 1.32 V 105 C) |
|---|---|---|---|
| integration-phase noise over the window, at the input | 0.541 mV rms | 0.404 mV rms | 0.706 mV rms |
| integration nodes' reset (kT/C) noise, at the input | 0.162 mV rms | 0.105 mV rms | 0.243 mV rms |
| **estimate (both in quadrature)** (budget <= 2 mV rms) | **0.56 mV rms** | **0.42 mV rms** | **0.75 mV rms** |
| input-referred density at 100 MHz (white floor) | 8.3 nV/rtHz | 7.4 nV/rtHz | 9.8 nV/rtHz |
| transconductance G = d(I1 - I2)/dVd, frozen | 516 uS | 514 uS | 465 uS |
| integration window T | 123 ps | 169 ps | 104 ps |
| integration node capacitance C_X | 12.7 fF | 12.9 fF | 13.2 fF |
| frozen balance (input where I1 = I2); the dynamic threshold at code 0 | 204.7 mV; 162.1 mV (run C) | 165.6 mV; 129.0 mV (resolve-od) | 250.9 mV; not run |
| flicker share of the integrated variance (below 10 MHz) | 1.3 % | 1.8 % | 1.0 % |

Method (benches/noise.sp, meas/noise.py): the comparator is frozen in its integration phase: CLK
high (tail on), both outputs held at VDD (the latch does not regenerate), both integration nodes
held at VDD - 0.15 V (mid-way through their fall, the input pair in saturation), the input at the
balance of the two branch currents. .noise gives the noise of I1 - I2 (output, A/rtHz); the
comparator integrates that current for the window T, whose weight is sinc^2(pi f T), so
v_int^2 = integral of S_I(f) sinc^2(pi f T) df / G^2 (for white noise S_I / (2 T G^2)). The
integration nodes start the window with the precharge's kT/C_X each: v_reset^2 = 2 k T C_X /
(G T)^2. T runs from the comparators' clock at VDD/2 to the outputs' mean falling 50 mV below VDD
(the latch's NMOS conduct), and C_X is the branch current over the X nodes' slope, both from a
transient of the block run in the same deck. Assumptions: noise after the integration (the latch's
devices, the outputs' reset) is divided by the integration's gain G T / C_X (about 5) and left
out; the window stops at the end of the first phase, so the estimate is the larger of the usual
choices; flicker is integrated from 1 kHz; G and the density move by under 1 % with the held level
(VDD - 0.05 to VDD - 0.3 V) and with the input (frozen balance or dynamic threshold, which the
frozen state, missing the transient's dynamics, places 40 mV apart at tt)
(doc/notes/datasheet-measurements.md). The fast corner is the noisiest: its window is the shortest.

## Resolve time against overdrive (slow)

The outer comparator (extracted, code 0, its block run), at slow (ss, 1.08 V, -40 C): the
resolve bench's method (threshold found in the same run, here to 0.0625 mV from below and from
above; a conversion 50 mV on the other side before each timed one; both directions), CLK pin 50 %
to the SR latch output (THERM) at 90 % or 10 % of VDD. Run: `make resolve-od` (`signoff sim
signoff/resolve_od/argel_resolve_od.toml resolve_od --corner slow`), 2026-12-22 20:19:57 UTC, 92
CPU-seconds; reltol 1e-4 and a 20 ps largest step, converged within 2 ps (against 3e-5).

| overdrive | 0.5 mV | 1 mV | 2 mV | 5 mV | 10 mV | 20 mV |
|---|---|---|---|---|---|---|
| rising (THERM 0 to 1) | 1.477 ns | 1.391 ns | 1.304 ns | 1.192 ns | 1.110 ns | 1.031 ns |
| falling (THERM 1 to 0) | 1.413 ns | 1.330 ns | 1.246 ns | 1.135 ns | 1.052 ns | 0.974 ns |
| slower (limit 2.0 ns at 2 mV) | 1.477 ns | 1.391 ns | 1.304 ns | 1.192 ns | 1.110 ns | 1.031 ns |

![resolve time against overdrive, slow](plots/resolve_od_slow.png)

(`doc/plots/resolve_od.py`, from that run's post.log, as `make resolve-od` ends.)

The time grows by the regeneration time constant per e-fold of overdrive: tau = 121 ps (least
squares on the slower direction). The threshold met from below and from above agree (129.03 mV
both): the conversion before leaves no memory at 0.0625 mV. At 2 mV the converged figure is
1.304 ns; the locked row's bench read 1.259 ns at reltol 1e-3 and 100 ps, 45 ps short of it, and
now runs at reltol 1e-4 and 20 ps: 1.299 ns in run J (its threshold searched to 0.25 mV only),
0.70 ns inside the limit. Extrapolated on tau (not simulated below
0.5 mV), the slower output reaches 2.0 ns at about 7 uV of overdrive, and the end of the clock's
high phase (2.5 ns after the edge, when the precharge would cut an unfinished decision) at about
0.1 uV: for an input spread evenly over the full scale, a decision later than 2.0 ns about once
in 4,000 conversions at slow (7 thresholds x 2 x 6.7 uV / 0.4 V), one cut unfinished about once in
300,000 (7 x 2 x 0.11 uV / 0.4 V).

What THERM does after such a decision (design review E4; doc/notes/power-and-latch.md). The
bench `undecided` (row latch_undecided, slow) puts the input at the outer comparator's threshold
+-0.1 uV, each after a conversion of the other sign: in every run the comparator finished its
decision, at worst during the precharge's first 0.3 ns, and its SR latch stood at a full level at
the next edge; closer to a true tie the simulator's numerics, not the input, decide, so a tie at
the latch is not reached from the input. In a deck of the latch alone (kit inverters, slow), both latch
inputs low force THERM to 1 while they are low (the NAND latch), and the precharge's release
then leaves it 0 or 1 by which input rises first: within about 8 ps of the balance point (near
55 ps of release skew) THERM was still between levels at the next capture edge. So a decision cut
unfinished gives a THERM bit of either value, not the conversion before's, and, for a small share
of those 1 in 300,000 conversions, one short of a full level at the capture edge, which the
consumer's capture flip-flop resolves as its own metastability. The latch was not changed to set
or reset only when DP and DN differ: its reset path keeps 1.5 ps of its 150 ps budget at slow.
