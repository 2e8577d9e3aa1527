# Argel datasheet (preliminary: schematic figures)

Trimmed, reference-less 3-bit flash ADC hard macro, IHP SG13G2, 1.2 V. Every figure below is from
the schematic (nothing is drawn or extracted yet) and comes from run B of the README (`.ci/run`
from a fresh clone of commit 84bf530, 2026-12-22 02:54 UTC) unless another run is named. The model-based figures (ENOB after trim, trim settling) are not measured yet.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V (typical 1.2 V) |
| temperature | -40 to 105 C |
| conversion rate | 200 MS/s (CLK 50 % duty), one conversion of latency |
| input | differential, 0.4 V peak-to-peak full scale at 0.8 V common mode; 1 LSB = 50 mV |
| source impedance assumed | 100 ohm a side; the macro holds 0.49 pF (MIM) a side on each input |
| trim | 7 x 4-bit two's-complement codes (pins, from fuses), TRIMk_3 is the sign |

## Pins

`VINP VINN CLK TRIM0_0 ... TRIM6_3 THERM0 ... THERM6 CODE0 CODE1 CODE2 VDD VSS`.
THERMk = 1 when VINP - VINN > (k - 3) x 50 mV; CODE = number of ones of THERM (CODE0 LSB).
THERM and CODE change after a rising CLK edge and are captured at the next one.

## Characteristics (schematic, run B)

| characteristic | tt | slow (ss 1.08 V -40 C) | fast (ff 1.32 V 105 C) |
|---|---|---|---|
| missing codes and backward steps, 256-step ramp, trimmed | 0 | 0 | 0 |
| worst transition error after trim (stand-in search) | 4.69 mV | 3.12 mV | 9.38 mV |
| trim step, smallest to largest over the 7 comparators | 5.0 to 15.6 mV | 1.4 to 10.8 mV | 8.3 to 20.8 mV |
| outer comparator trim range, code -8 / code +7 from code 0 | +83.9 / -80.3 mV | +56.3 / -55.8 mV | +113.4 / -106.4 mV |
| resolve time, 2 mV past threshold, CLK pin to 90 % / 10 % | | 1.133 ns | |
| power at 200 MS/s, worst activity | 0.392 mW | | |
| supply current, clock stopped low / high | 0.53 / 0.083 uA | | |

Untrimmed outer (+150 mV) comparator at slow, 40 mismatch samples: -40 C mean -17.3 mV, sigma
7.9 mV, range -32.6 to -0.9 mV; 105 C mean +9.6 mV, sigma 9.2 mV, range -9.1 to +28.2 mV.
Trimmed at 27 C, worst threshold error at 105 C (tt): 15.08 mV (block runs).

## Trim curves

![trim curves, tt](plots/trim_curves_tt.png)
![trim curves, slow](plots/trim_curves_slow.png)

`doc/plots/trim_curves.py` draws these from the flash bench's `flash.json` of run B.

Noise: not estimated yet (ngspice's devices are silent in transient; the plan budgets 2 mV rms
from .noise, reported apart). Not measured yet: ENOB for a 19 MHz sine (model), the trim search's
settling, and anything extracted.
