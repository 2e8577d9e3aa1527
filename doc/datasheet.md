# Argel datasheet (preliminary: the outer comparator extracted, the rest from netlists)

Trimmed, reference-less 3-bit flash ADC hard macro, IHP SG13G2, 1.2 V. The outer comparator
`cmp_p150` is drawn and simulated from its extraction; the other blocks from their hand-written
netlists (which carry the drawn cell's wire loads). Every figure below comes from run C of the
README (`.ci/run` from a fresh clone of commit 2966f96, 2026-12-22 17:31 UTC) unless another run is
named. The model-based figures (ENOB after trim, trim settling) are not measured yet.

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
fused at one condition moves the threshold at another (design review D5: the table of a fused
code over supply and temperature is not measured yet).

## Characteristics (run C)

| characteristic | tt | slow (ss 1.08 V -40 C) | fast (ff 1.32 V 105 C) |
|---|---|---|---|
| missing codes and backward steps, 256-step ramp, trimmed | 0 | 0 | 0 |
| worst transition error after trim (stand-in search on the block runs; bound) | 7.03 mV | 5.47 mV | 7.03 mV |
| decision delay, CLK pin to THERM, 20 mV past threshold (seven comparators) | 0.567 to 0.619 ns | 0.878 to 0.931 ns | 0.435 to 0.489 ns |
| aperture after the CLK pin's edge | +27 to +47 ps | +89 to +114 ps | +14 to +23 ps |
| THERM and CODE settled after the rising CLK edge, latest | 1.511 ns | 2.362 ns | 1.034 ns |
| THERM and CODE unchanged after the rising CLK edge, at least (hold) | 0.575 ns | 0.921 ns | 0.446 ns |
| resolve time of the outer comparator, 2 mV past threshold | | 1.259 ns | |
| power at 200 MS/s, worst activity | 0.381 mW | | |
| supply current, clock stopped low / high | 0.87 / 0.17 uA | | |

Untrimmed outer (+150 mV) comparator at slow, 40 mismatch samples at each temperature: -40 C
mean -22.1 mV, sigma 10.4 mV, range -49.75 to -0.25 mV; 105 C mean +16.2 mV, sigma 12.1 mV,
range -15.75 to +40.25 mV. Trimmed on 80 mismatched dies (40 at slow, 40 at fast, `make
trim-mismatch`, runs of 16:13 and 16:24 UTC): worst error 6.13 mV, sigma 1.86 mV at slow and 3.36
mV at fast (block runs). Trimmed at 27 C, worst threshold error at 105 C (tt): 26.1 mV (block runs;
the stretch goal of 25 mV is missed).

## Trim curves

![trim curves, tt](plots/trim_curves_tt.png)
![trim curves, slow](plots/trim_curves_slow.png)

`doc/plots/trim_curves.py` draws these from the flash bench's `flash.json` of run C.

Noise: not estimated yet (ngspice's devices are silent in transient; the plan budgets 2 mV rms
from .noise, reported apart). Not measured yet: ENOB for a 19 MHz sine (model), the trim search's
settling, the fused code over supply (D5).
