# The real-number model: design notes

`model/argel_model.sv` is the macro written as its equations, with the macro's ports and the
differential input as one real (VINP - VINN). At each rising CLK edge t0, comparator k decides
`vin(t0 + ta_k) > th_k[C_k]`; its SR latch output moves to that decision `td_rise_k` or `td_fall_k`
after the edge (an unchanged decision moves nothing); CODE is the number of ones in THERM. Its
figures are read at run time from a parameter file: for each comparator, its 16 thresholds (codes
-8..7), its aperture and its two decision delays.

## Where the figures come from

The `flash` bench writes the file from its own block runs at its corner, then runs the model in the
same bench (benches/modelsim.py; the design plan's rule that benches share no results):
- thresholds: the closed-loop searches of the block runs (comparator with its SR latch, the real
  clock driver, trim pins driven by kit inverters, sibling kickback replicas), 0.125 mV last probe;
- aperture: the instant after the CLK pin's 50 % crossing at which a 40 mV input step flips the
  decision, bisected to 5 ps;
- decision delays: CLK pin 50 % to THERM pin 50 %, 20 mV past the threshold, both directions.

## What it leaves out (and where each shows)

- Noise: none; the comparator's input-referred noise is an estimate apart (the datasheet).
- The decision delay's growth at small overdrive (resolve time against overdrive, the datasheet):
  the model answers in `td_k` at any overdrive. Harmless to the codes it gives: at 200 MS/s every
  output settles 3.5 ns before the capture edge at 20 mV and 2.4 ns at 2 mV (resolve row).
- Kickback between comparators, the input's settling through its 100 ohm source, the clock's skew
  between comparators and the loading of the pins: these are what the whole circuit has and the
  block runs carry only in part (replicas, pin loads); the rows model_agreement and block_agreement
  measure what is left.
- The encoder's delay: CODE moves with THERM in the model (the ramp's output timing in the README
  gives the real settle time at the pins).
- The SR latches' power-up state: the model starts at 0.

A negative aperture (the comparator decides on the input a little before the CLK pin's 50 %
crossing) is read from the model's record of vin's last 4096 changes: the model stays causal in
what it writes, and looks back only at what it has seen.

## Partial models

`+argel_comparators=BITS` builds the model of some comparators only, from a file that holds exactly
their lines; the others' THERM and CODE stay unknown (x). `make model-step` uses it to hold one
comparator's curve (cmp_p100's block run) and read its steps through the model: the own test of
the planted fault that must move a figure of the model (tests/faults/cmp_p100_bank_weight.patch).

## The runs (benches/modelsim.py, Icarus)

- The trim search: model/search_run.sv, rtl/trim_search.sv on the model over the 256-step
  staircase; the seven codes and the conversions from start to done.
- Transitions: model/model_run.sv over a DC staircase from -225 to +225 mV in 0.05 mV steps (9000
  conversions); each transition within 0.025 mV of the model's threshold.
- ENOB: model/model_run.sv with the 19 MHz sine, 4096 coherent conversions, read by meas/enob.py.
  The sine moves in 1 ps steps from 0.3 ns before each edge to 0.3 ns after it (every aperture
  lies there: the tester stops otherwise), so each decision sees the input at most 1 ps old
  (0.03 mV).

Run times at one corner (flash at tt, 2026-12-22 19:35 UTC): the three Icarus runs together about
3 s of CPU, the sine's the longest.

## Failures met

1. The tester's messages did not compile: Icarus does not join adjacent string literals in a
   `$fatal` call ("Malformed statement"). Fix: one literal.
2. `break` inside the tester's conversion loop did not parse in Icarus 13 with -g2012. Fix: the
   last pass of the loop only reads the previous conversion and starts no new one.
3. The ramp's input written as `$rtoi(v * 1e6)` read -224999 uV for -225000: the conversion
   truncates a product just below the integer. Fix: rounded to the nearest microvolt.
4. `make trim-mismatch` (20:02 UTC) stopped at 3 of 40 mismatched dies at fast: cmp_p150's
   aperture there was -1.0 ps (the nominal die's is +2 ps at fast in the run of 15:42 UTC), and
   the model refused a negative aperture ("would need the input's past"). Cause: a model that
   waited `ta` after the edge cannot wait a negative time. Fix: the model keeps a record of vin's
   changes and reads a negative aperture's input from it; the tester's fine sine window starts
   0.3 ns before each edge. The ENOB and the fine-staircase transitions of the tt parameters were
   unchanged by the rework (same codes on all 4096 and 9000 conversions).
