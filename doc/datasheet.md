# Argel datasheet (the seven comparators extracted, the rest from netlists)

Trimmed, reference-less 3-bit flash ADC hard macro, IHP SG13G2, 1.2 V. The seven comparators are
drawn (layout/comparator.py) and simulated from their extractions; the SR latches, the clock
driver and the encoder from their hand-written netlists, with estimated wire loads. Every figure
below comes from run P of the README (`.ci/run` from a fresh clone of commit fb52a4d, 2026-12-23
14:57 UTC) unless another run is named, and each says whether it comes from the transistors
(extracted) or from the real-number model (`model/argel_model.sv`, with the parameters of the same
run's block runs at that corner).

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V (typical 1.2 V) |
| temperature | -40 to 105 C |
| conversion rate | 200 MS/s (CLK 50 % duty), one conversion of latency |
| input | differential, 0.4 V peak-to-peak full scale at 0.8 V common mode; 1 LSB = 50 mV. The thresholds, the trim and every figure of this sheet hold at an input common mode of 0.8 V: each built-in threshold scales with its input pair's overdrive, so it moves with the common mode, the outer comparators' most. The trim is made at 0.8 V and the application must hold the input's common mode there; every bench holds it at 0.8 V, and no tolerance about it has been measured |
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
| step, smallest to largest over the seven comparators | 8.9 to 13.1 mV | 6.9 to 10.1 mV | 9.4 to 13.4 mV |
| range from code 0, least of the seven: code -8 / code +7 | +76.5 / -68.1 mV | +60.0 / -52.6 mV | +79.5 / -70.1 mV |
| step at the carry (code -1 to 0) against its neighbours, worst | 5.3 % | 6.8 % | 7.2 % |
| trim reach: how far inside t(7) .. t(-8) each ideal lies, least of the seven | 64.2 mV | 31.0 mV | 26.5 mV |

Every curve is monotonic at every corner. The step depends on supply and temperature, so a code
fused at one condition moves the threshold at another (design review D5): see "A fused code over
supply and temperature" below.

## Characteristics (run P)

| characteristic | tt | slow (ss 1.08 V -40 C) | fast (ff 1.32 V 105 C) |
|---|---|---|---|
| missing codes and backward steps, 256-step ramp, trimmed | 0 | 0 | 0 |
| worst transition error after trim (the search's codes on the model; extracted, bound) | 5.47 mV | 5.47 mV | 7.03 mV |
| ENOB after trim, 19 MHz sine at -0.5 dBFS, 4096 coherent conversions (model) | 2.995 bits | 3.006 bits | 2.975 bits |
| trim search: conversions from start to done (model) | 1037 | 1037 | 1037 |
| model against transistors, worst of the seven trimmed transitions (ramp; bound) | 2.71 mV | 2.74 mV | 4.08 mV |
| decision delay, CLK pin to THERM, 20 mV past threshold (seven comparators), at most | 0.859 ns | 1.253 ns | 0.802 ns |
| aperture after the CLK pin's edge (seven comparators) | +56 to +71 ps | +124 to +144 ps | +43 to +54 ps |
| THERM and CODE settled after the rising CLK edge, latest | 1.976 ns | 2.794 ns | 1.715 ns |
| THERM and CODE unchanged after the rising CLK edge, at least (hold) | 0.991 ns | 1.490 ns | 0.924 ns |
| at the consumer's capture edge (the next rising CLK): setup available / hold available | 3.02 / 0.991 ns | 2.21 / 1.490 ns | 3.29 / 0.924 ns |
| resolve time of the outer comparator, 2 mV past threshold (reltol 1e-4, 20 ps) | | 1.554 ns | |
| decision time of each comparator alone, 2 mV past threshold (its own bench) | 0.88 to 0.98 ns | 1.28 to 1.39 ns | 0.84 to 0.96 ns |
| power at 200 MS/s, worst activity (all ten THERM and CODE pins toggling) | 0.702 mW | | |
| energy per conversion (power / 200 MS/s), worst activity | 3.51 pJ | | |
| Walden figure of merit, P / (2^ENOB fs), worst activity (power extracted, ENOB model) | 440 fJ per conversion step | | |
| supply current, clock stopped low / high | 0.70 / 0.35 uA | | |
| a THERM bit short of a full level at the capture edge, a conversion (estimate, below) | 1e-47 | 1e-12.6 | 1e-188 |
| input-referred noise of the outer comparator, an estimate from .noise (`make noise` at the 3/0.3 um cross pairs, 02:52 UTC, below) | 0.58 mV rms | 0.43 mV rms | 0.77 mV rms |

Untrimmed outer (+150 mV) comparator at slow, 40 mismatch samples at each temperature (run P,
extracted): -40 C mean -28.29 mV, sigma 4.80 mV, range -40.25 to -19.25 mV; 105 C mean
+13.01 mV, sigma 5.47 mV, range -2.25 to +24.25 mV. Trimmed on 80 mismatched dies (40 at slow,
40 at fast), all seven comparators of each die, by the trim search on the die's own partial model
(`make trim-mismatch`; README, "The outer comparator untrimmed, and the seven trimmed on
mismatched dies"). Trimmed at 27 C, worst threshold error at 105 C (tt): 23.75 mV (a bound; block
runs), inside the stretch goal of 25 mV.

## Trimming in production

The trim search (`rtl/trim_search.sv`; ports clk, rst_n, start, stair[7:0], therm[6:0],
trim[27:0], busy, done) runs on the tester with the converter: the tester steps the input over a
256-step staircase (step i at -200 + (i + 0.5) 1.5625 mV, any starting step, wrapping) and presents
the step's index on `stair`; the search reads THERM one conversion later, by successive
approximation on u = C + 8 in four passes of 259 conversions (two after each code change are not
counted), and returns each comparator's code nearer its ideal transition (design review R3):
1037 conversions at 200 MS/s, 5.2 us, or 1297 when a comparator ends at code -8 (one more pass).
The codes stay in its register until the next start; the fuses take them from there. Routed
through the kit's OpenROAD flow (run P, as in run J): setup slack +0.805 ns at the slow corner and
hold slack +0.108 ns at the fast one at 200 MHz with a 5 % derate, THERM taken 2.6 ns after CLK at
most and 0.15 ns at least.

## Transfer function and spectrum (model, tt)

![transfer function, tt](plots/transfer_tt.png)
![spectrum of the 19 MHz sine, tt](plots/spectrum_tt.png)

The model at tt with the search's codes (-2 -2 -2 0 0 +1 +1), from run P's flash folder
(`doc/plots/model_plots.py`): the transfer function on its 0.05 mV staircase, and the spectrum of
4096 coherent conversions of the 18.99 MHz sine at -0.5 dBFS, ENOB 3.00 bits (an ideal 3-bit
quantiser gives 3.02 on this test). The model holds no noise (the comparator's noise, an
estimate below, is 0.4 to 0.8 mV rms, a hundredth of an LSB) and no growth of the decision
delay at small overdrive (below).

## Trim curves

![trim curves, tt](plots/trim_curves_tt.png)
![trim curves, slow](plots/trim_curves_slow.png)

`doc/plots/trim_curves.py` draws these from the flash bench's `flash.json` of run P (all seven
comparators extracted).

## Supply current and energy per conversion

`benches/power.sp` (the whole converter on transistors, the seven comparators extracted, the rest
from netlists), in run P at tt. The input alternates between +250 and -250 mV, beyond every
comparator's code-0 threshold at every corner (design review E1: at +-175 mV THERM0 never fell);
the deck reads every THERM and CODE pin before each capture edge and prints the power only when
all ten took a full level and changed at every one of the ten measured conversions:

| tt, 1.2 V, 27 C | value |
|---|---|
| pins toggling at every conversion | 10 of 10 |
| power at 200 MS/s, worst activity | 0.7019 mW |
| energy per conversion at that activity (power / 200 MS/s) | 3.51 pJ |
| supply current, clock stopped low (comparators precharged) | 0.699 uA |
| supply current, clock stopped high (comparators decided) | 0.345 uA |

The stopped currents are leakage: the converter draws no static current. They are read from the
same transient, 11 to 26 ns after the clock stops (an operating point would leave the latches
metastable). The power is 66 % above run M3's 0.423 mW: the comparators' cross pairs at 6/0.3 um
and the SR latches' 12 um cores (design review F1 and F5; 0.534 mW with the 3/0.3 um pairs and
the 6 um cores), every node of which swings each conversion; the first cut drew 0.381 mW (run J).

## A fused code over supply and temperature (design review D5)

The product's user trims once. At process tt each comparator is trimmed at 1.2 V and 27 C as the
flash bench trims (its 16-code block-run curve with the timing figures, the model built from
them, and the trim search rtl/trim_search.sv on the model), and then each threshold at that fused
code is searched again (block runs) at the other supplies and temperatures. Run: `make
supply-table` (`signoff sim signoff/supply/argel_supply.toml supply --corner tt`, then the plot),
2026-12-23 03:10 to 03:13 UTC on commit a4c8fa2, 7.5 CPU-minutes; the seven comparators
extracted; block runs, which lie within 2.5 mV of the whole circuit (row block_agreement). The
first cut (2026-12-22 21:01 UTC) gave 34.6 mV at worst. Not run again with the comparators of run
P (6/0.3 um cross pairs, the pairs re-centred): the figures below are those of commit a4c8fa2.

Threshold at the fused code less the ideal, mV:

| comparator (code) | 1.2 V 27 C (trim) | 1.08 V 27 C | 1.32 V 27 C | 1.2 V -40 C | 1.2 V 105 C | 1.08 V -40 C | 1.08 V 105 C | 1.32 V -40 C | 1.32 V 105 C |
|---|---|---|---|---|---|---|---|---|---|
| cmp_m150 (-2) | +1.12 | +8.88 | -5.88 | +18.88 | -24.12 | +27.62 | -16.62 | +11.88 | -29.62 |
| cmp_m100 (-2) | +0.88 | +5.38 | -3.38 | +13.62 | -17.88 | +19.12 | -12.88 | +8.62 | -20.88 |
| cmp_m50 (-2) | +3.88 | +5.38 | +2.38 | +12.12 | -7.12 | +13.88 | -5.88 | +10.12 | -8.12 |
| cmp_z0 (0) | +1.12 | -1.38 | +3.38 | -2.12 | +5.88 | -4.62 | +3.38 | -0.12 | +8.12 |
| cmp_p50 (+1) | -4.25 | -8.38 | -0.62 | -11.88 | +7.12 | -16.38 | +2.88 | -8.38 | +10.38 |
| cmp_p100 (+1) | -0.75 | -8.62 | +5.38 | -13.88 | +18.12 | -21.88 | +9.88 | -7.12 | +23.12 |
| cmp_p150 (+1) | -0.50 | -11.12 | +8.88 | -18.12 | +24.88 | -29.38 | +14.38 | -8.88 | +32.88 |
| **worst** | 4.25 | 11.12 | 8.88 | 18.88 | 24.88 | 29.38 | 16.62 | 11.88 | **32.88** |
| full-scale change from the trim condition (fit) | | -6.2 % | +5.4 % | -12.5 % | +18.0 % | -19.3 % | +11.8 % | -6.9 % | +22.4 % |

![a fused code over supply and temperature, tt](plots/supply_tt.png)

(`doc/plots/supply.py`, from that run's supply.json, as `make supply-table` ends.)

The worst is 32.9 mV (cmp_p150 at 1.32 V and 105 C), beyond the 25 mV that the specification's
stretch row asks at 105 C alone (the 105 C column, 24.9 mV, agrees with the drift bench's
24.875 mV). The move is a gain, not an offset: the built-in thresholds scale with the input
pair's overdrive, which rises with temperature and supply. Fitted per condition as offset plus
scale times threshold, the offsets lie within 2.0 mV and the residuals within 4.7 mV (the bench
prints the fit); the last row gives the scale, that is the full scale's change (0.4 V nominal).
In the application the converter behaves as one with a reference that follows temperature
(+18 % from 27 to 105 C) and supply (+5 % from 1.2 to 1.32 V); trimming at the operating
temperature, a gain correction downstream, or the background trim against the auxiliary SAR
(the specification's later mode, not built yet) removes most of it.

## Input-referred noise (estimate)

**An estimate from .noise, not a measured figure**: ngspice has no periodic noise analysis and its
devices are silent in transient. Run: `make noise` (`signoff sim signoff/noise/argel_noise.toml
noise --corner tt|slow|fast`), 2026-12-23 02:52 UTC, 31 CPU-seconds for the three corners;
cmp_p150 extracted (the 3/0.3 um latch), at trim code 0; not run again with the 6/0.3 um cross
pairs of run P. The first cut (1.5/0.2 um latch, runs of 2026-12-22 20:19 and 20:38 UTC) gave
0.56 / 0.42 / 0.75 mV rms.

| | tt | slow (ss 1.08 V -40 C) | fast (ff 1.32 V 105 C) |
|---|---|---|---|
| integration-phase noise over the window, at the input | 0.552 mV rms | 0.413 mV rms | 0.720 mV rms |
| integration nodes' reset (kT/C) noise, at the input | 0.176 mV rms | 0.115 mV rms | 0.264 mV rms |
| **estimate (both in quadrature)** (budget <= 2 mV rms) | **0.58 mV rms** | **0.43 mV rms** | **0.77 mV rms** |
| input-referred density at 100 MHz (white floor) | 8.4 nV/rtHz | 7.4 nV/rtHz | 9.9 nV/rtHz |
| transconductance G = d(I1 - I2)/dVd, frozen | 508 uS | 505 uS | 457 uS |
| integration window T | 119 ps | 163 ps | 101 ps |
| integration node capacitance C_X | 13.7 fF | 13.9 fF | 14.3 fF |
| frozen balance (input where I1 = I2) | 190.0 mV | 153.3 mV | 233.4 mV |
| flicker share of the integrated variance (below 10 MHz) | 1.3 % | 1.8 % | 1.0 % |

The frozen balance lies above the dynamic threshold at code 0 (cmp_p150 alone, cmp_p150_tb in
run M3: 156.7 mV at tt, 122.1 mV at slow, 197.9 mV at fast; it has no sibling replicas): the frozen state misses the transient's dynamics; the noise figures move by
under 1 % with the input.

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
signoff/resolve_od/argel_resolve_od.toml resolve_od --corner slow`) with the SR latch of design
review F1 (below), 2026-12-23 07:39:51 UTC on the working tree of branch wt-latch, 66
CPU-seconds; reltol 1e-4 and a 20 ps largest step; the comparators then had 3/0.3 um cross pairs
and the latch a 4 um core (not run again at run P's sizes, where the row's bench reads 1.554 ns at
2 mV, 0.16 ns more). With the latch before it (run of 02:51 UTC)
each rising time was 57 to 58 ps longer and each falling one 16 to 17 ps (1.619 ns at 0.5 mV,
1.448 ns at 2 mV); its set and reset delays at slow were 36 and 11 ps longer (sr_latch bench).

| overdrive | 0.5 mV | 1 mV | 2 mV | 5 mV | 10 mV | 20 mV |
|---|---|---|---|---|---|---|
| rising (THERM 0 to 1) | 1.561 ns | 1.476 ns | 1.391 ns | 1.279 ns | 1.195 ns | 1.113 ns |
| falling (THERM 1 to 0) | 1.558 ns | 1.473 ns | 1.388 ns | 1.275 ns | 1.190 ns | 1.107 ns |
| slower (limit 2.0 ns at 2 mV) | 1.561 ns | 1.476 ns | 1.391 ns | 1.279 ns | 1.195 ns | 1.113 ns |

![resolve time against overdrive, slow](plots/resolve_od_slow.png)

(`doc/plots/resolve_od.py`, from that run's post.log, as `make resolve-od` ends.)

The time grows by the regeneration time constant per e-fold of overdrive: tau = 122 ps (least
squares on the slower direction). At 2 mV the row's bench reads 1.394 ns with this latch (`signoff
sim signoff/argel.toml resolve --corner slow`, 07:38:56 UTC; 1.443 ns in run M3), 0.61 ns inside
the limit. Extrapolated on tau (not simulated below 0.5 mV), the slower output reaches 2.0 ns at
about 13 uV of overdrive, and the end of the clock's high phase (2.5 ns after the edge) at about
0.2 uV: for an input spread evenly over the full scale, a decision later than 2.0 ns about once in
2,100 conversions at slow (7 thresholds x 2 x 13 uV / 0.4 V), one still unfinished when the
precharge starts about once in 130,000 (7 x 2 x 0.2 uV / 0.4 V).

## An unfinished decision (design review F1)

What THERM does when the precharge cuts a decision short: bench `unfinished`
(benches/unfinished.sp; doc/notes/power-and-latch.md, F1). cmp_p50 extracted at code 0 with its
SR latch, the encoder (its other inputs held at cmp_p50's transition, so CODE is 4 or 5) and every
pin's load. With the normal clock, its decision times at 1, 3 and 10 mV give the comparator's
regeneration time constant; with the clock's high phase cut short (a bench stimulus), the input is
bisected to the boundary where THERM4 flips, each probe after a conversion at the threshold less
50 mV, and stepped 3 to 100 uV above it: THERM4's flip times against the logarithm of the distance
give the latch's. From both, the rate of a THERM bit short of a full level at the capture edge in
normal operation, for seven comparators and an input spread evenly over the 0.4 V full scale (the
comparator regenerates from the cut to the normal precharge with its own time constant, and the
latch loses that time with its own). Run P, with the earlier states from the runs named in the
note:

| | tt | slow | fast |
|---|---|---|---|
| comparator's time constant | 100.6 ps | 145.2 ps | 95.8 ps |
| latch's time constant (flip times 3 to 100 uV from the boundary; fit rms) | 21.4 ps (3.5) | 93.0 ps (6.1) | 5.1 ps (1.9) |
| latest THERM flip, clock cut short (0.5 uV from the boundary) | 1.64 ns | 2.81 ns | 1.41 ns |
| THERM short of a full level at the capture edge, a conversion (rule: at most 1e-12) | 1e-47.0 | **1e-12.60** | 1e-187.7 |
| CODE still moving at the capture edge (deadline less the encoder's 0.65 / 1.04 / 0.46 ns) | 1e-33.9 | 1e-7.74 (stretch, missed) | 1e-148.8 |
| conversions with DP and DN both below half VDD; the higher of the two at least | 0; 1.13 V | 0; 1.02 V | 0; 1.25 V |
| the latch's metastable level; O1B and O2B together up to | 0.579 V; 0.034 V | 0.505 V; 0.017 V | 0.696 V; 0.049 V |
| with the comparators' first output stage fixed (3/0.3 um cross pairs, 4 um latch core; 09:02 UTC): comparator / latch, THERM rate | 96 / 27 ps, 1e-40.8 | 157 / 126 ps, **1e-11.2** | 85 / 13 ps, 1e-82.5 |
| with the latch before the NOR core (07:35 UTC): latch's constant, latest flip, THERM rate | 136 ps, 2.57 ns, 1e-21.3 | 293 ps, 3.89 ns, **1e-8.5** | 62 ps, 1.74 ns, 1e-33.6 |

![THERM4's flip time against the distance to the boundary, slow](plots/unfinished_slow.png)

(`doc/plots/unfinished.py`, from the post.log of run P's slow corner and of a run with the 6 um
latch core and 0.3/0.6 um input inverters, the same comparators, both with the cut transient at
reltol 1e-6: 13:19 UTC, doc/notes/power-and-latch.md.)

At slow a THERM bit is short of a full level at the capture edge about once in 4e12 conversions,
about once in 5.5 hours at 200 MS/s. The latch's
core is 12 um (0.085 ns per factor e at ss -40 C) behind 1/2 um input inverters; the comparators'
cross pairs of 6/0.3 um regenerate in 145 ps at slow where the 3/0.3 um ones took 157. The
comparator's outputs are never both asserted: its first output inverter switches below the
latch's metastable level, so near balance neither side answers until its O node has left that
level (doc/notes/comparator.md, failure 21). The consumer reads CODE, though: a THERM bit that
reaches its level in the last 1.04 ns before the capture edge at slow still leaves CODE moving
there, and while the adders' carries move, CODE can pass through codes other than the two either
side of the transition; with that deadline the same estimate is about once in 5e7 conversions at
slow (a stretch row, unfinished_code_rate, missed; on `signoff/pending`). At tt and fast both are
far below 1e-12. In every run, with either clock, THERM stood at a full level and CODE at 4 or 5
at every capture edge.
