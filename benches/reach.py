#!/usr/bin/env python3
"""The `reach` bench: the two outer comparators' trim reach, a short bench at every corner.

The outer comparators (cmp_m150, cmp_p150) carry the largest systematic shift of the untrimmed
threshold over the corners (their built-in threshold follows the pair's overdrive: at fast about
50 mV from ideal at code 0). Each must still bring a die whose mismatch moves it 3 sigma (about
25 mV) further to its ideal transition: the ideal must lie at least 25 mV inside the span of its
trim curve, t(7) + 25 mV <= ideal <= t(-8) - 25 mV. Four block runs (benches/argelsim.py, the
same as flash's, one code each, searched over the ideal +-256 mV in eleven probes), side by side.
Prints reach_mv, the least of the four margins, and each margin.
"""
import argelsim as sim
from argelsim import COMPARATORS, IDEAL_MV

OUTERS = (0, 6)


def main():
    env = sim.signoff_env()
    jobs, keys = [], []
    for k in OUTERS:
        for code in (-8, 7):
            jobs.append(sim.search(k, [code], env, env["dir"] / f"{COMPARATORS[k]}_{code:+d}"))
            keys.append((k, code))
    logs = sim.run_parallel(jobs, workers=4)
    margins = {}
    for (k, code), log in zip(keys, logs):
        t = sim.thresholds_from_log(k, [code], log)[code]
        # code -8 gives the highest threshold, code 7 the lowest
        margins[(k, code)] = t - IDEAL_MV[k] if code == -8 else IDEAL_MV[k] - t
        print(f"# {COMPARATORS[k]} code {code:+d}: threshold {t:+.3f} mV, ideal "
              f"{'below' if code == -8 else 'above'} it by {margins[(k, code)]:.3f} mV")
    print(f"reach_mv = {min(margins.values()):.3f}")


if __name__ == "__main__":
    sim.bench_main("reach", main)
