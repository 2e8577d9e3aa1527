#!/usr/bin/env python3
"""The `flash` bench: Argel's main function at one corner, on transistors.

1. Block runs: each comparator's threshold at all 16 trim codes (one ngspice run per comparator,
   seven workers of one thread each), by the closed-loop search of benches/argelsim.py.
2. Each 16-code curve: monotonic (finding R1), its smallest and largest step, its range
   (t(-8) - t(0) and t(0) - t(7), a case of the second review).
3. The stand-in trim search: each comparator's code nearest its ideal transition, from its curve
   (until the model and the RTL search exist, design plan "Benches").
4. The whole circuit with those codes over the 256-step staircase; the seven transitions read off
   it to +-0.78 mV (half a step); missing codes and backward steps counted.

Prints figures (name = value) and writes flash.json in $SIGNOFF_DIR. Exits non-zero when a
simulation or a measurement fails.
"""
import json

import numpy as np

import argelsim as sim
from argelsim import COMPARATORS, IDEAL_MV, OUTER
from meas import curve, ramp

ALL_CODES = list(range(-8, 8))


def measure_curves(env, folder, temp=None, codes=None, only=None):
    """dict k -> {code: threshold mV} from the block runs.

    codes: None for all 16 codes of every comparator, or one code per comparator (a list);
    only: the comparators to run (default all seven).
    """
    ks = sorted(only) if only is not None else list(range(7))
    jobs, wanted = [], {}
    for k in ks:
        wanted[k] = ALL_CODES if codes is None else [codes[k]]
        jobs.append(sim.search(k, wanted[k], env, folder / COMPARATORS[k], temp=temp))
    logs = sim.run_parallel(jobs)
    return {k: sim.thresholds_from_log(k, wanted[k], log) for k, log in zip(ks, logs)}


SEGMENT = 32   # steps a transient: eight transients of the ramp run side by side


def convert_ramp(codes, env, folder):
    """The whole circuit over the 256-step staircase with `codes` loaded -> bits (256 x 10).

    The ramp runs as eight transients of 32 steps, side by side; each starts with two warm-up
    conversions at the step before it, so its latches hold what they held in an unbroken ramp.
    """
    stairs = [ramp.step_mv(i) for i in range(ramp.RAMP_STEPS)]
    jobs = []
    for s in range(0, ramp.RAMP_STEPS, SEGMENT):
        warm = stairs[max(s - 1, 0)]
        deck = sim.ramp_deck(codes, env, stairs[s:s + SEGMENT], warm)
        jobs.append((deck, folder / f"seg{s:03d}", "ramp"))
    sim.run_parallel(jobs, workers=8)
    rows = []
    for s in range(0, ramp.RAMP_STEPS, SEGMENT):
        t, waves = ramp.read_waves(folder / f"seg{s:03d}" / "ramp.txt", len(sim.PINS))
        n = len(stairs[s:s + SEGMENT])
        rows.append(ramp.sample(t, waves, sim.ramp_sample_times_s(n)))
    levels = np.vstack(rows)
    return ramp.to_bits(levels, env["vdd"], columns=sim.PINS)


def main():
    env = sim.signoff_env()
    folder = env["dir"]
    curves = measure_curves(env, folder / "blocks")
    result = {"corner": env["SIGNOFF_CORNER"], "vdd": env["vdd"], "temp": env["SIGNOFF_TEMP"],
              "thresholds_mv": {COMPARATORS[k]: curves[k] for k in range(7)}}
    steps, ups, downs, nonmono, codes = [], [], [], 0, []
    for k in range(7):
        c = curves[k]
        steps += curve.steps(c)
        up, down = curve.trim_range(c)
        ups.append(up)
        downs.append(down)
        nonmono += curve.check_monotonic(c)
        codes.append(curve.nearest_code(c, IDEAL_MV[k]))
    result.update(codes=codes, trim_up_mv=ups, trim_down_mv=downs)

    bits = convert_ramp(codes, env, folder / "ramp")
    therm = bits[:, :7]
    code_out = bits[:, 7] + 2 * bits[:, 8] + 4 * bits[:, 9]
    faults = ramp.code_faults(code_out)
    trans = ramp.transitions(therm)
    err = ramp.trim_error(trans)
    result.update(ramp_codes=[int(x) for x in code_out], transitions_mv=trans,
                  code_faults=faults, trim_error_mv=err, bubbles=ramp.bubbles(therm))
    (folder / "flash.json").write_text(json.dumps(result, indent=1))

    print(f"code_faults = {faults}")
    print(f"trim_error_mv = {err:.3f}")
    print(f"step_min_mv = {min(steps):.3f}")
    print(f"step_max_mv = {max(steps):.3f}")
    print(f"monotonic_faults = {nonmono}")
    # the outer comparator's range (the one with the untrimmed row), and the least of all seven
    print(f"trim_up_mv = {ups[OUTER]:.3f}")
    print(f"trim_down_mv = {downs[OUTER]:.3f}")
    print(f"trim_up_min_mv = {min(ups):.3f}")
    print(f"trim_down_min_mv = {min(downs):.3f}")
    print(f"bubbles = {ramp.bubbles(therm)}")
    print("# transitions read off the ramp to +-0.78 mV (half a staircase step); codes "
          + " ".join(str(c) for c in codes))


if __name__ == "__main__":
    sim.bench_main("flash", main)
