#!/usr/bin/env python3
"""The `reach` bench: every comparator's trim reach from short block runs, at one corner.

Each comparator's untrimmed threshold moves with the corner (its built-in threshold follows the
pair's overdrive: the outer ones sit about 50 mV from ideal at code 0 at fast) and with the die's
mismatch. Each must still bring a die whose mismatch moves it 3 sigma further to its ideal
transition: the ideal must lie at least 3 sigma inside the span of its trim curve, t(7) + 3 sigma
<= ideal <= t(-8) - 3 sigma (26 mV: the largest sigma measured over the seven comparators is
8.63 mV, cmp_m50 at fast in make trim-mismatch; the outer comparator's is held at 8 mV by the row
outer_offset_sigma). In CI the row trim_reach reads this margin off flash's 16-code block runs;
this bench (signoff/reach/argel_reach.toml, row reach_margin) gives it from fourteen block runs
(benches/argelsim.py, one code each, searched over the ideal +-256 mV in eleven probes), seven at
a time: the own test of the planted fault cmp_m150_bank_gate (`make reach CORNER=fast`) and the
crossings' shortest comparator bench. Prints reach_mv, the least of the fourteen margins, and
each margin.
"""
import argelsim as sim
from argelsim import COMPARATORS, IDEAL_MV


def main():
    env = sim.signoff_env()
    jobs, keys = [], []
    for k in range(7):
        for code in (-8, 7):
            jobs.append(sim.search(k, [code], env, env["dir"] / f"{COMPARATORS[k]}_{code:+d}"))
            keys.append((k, code))
    logs = sim.run_parallel(jobs, workers=7)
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
