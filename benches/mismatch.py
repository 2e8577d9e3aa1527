#!/usr/bin/env python3
"""The `mismatch` bench: the outer (+150 mV) comparator alone at trim code 0, one mismatch sample.

signoff runs it once per sample and temperature, with the sample's seed in the header; the block
run's closed-loop search finds the threshold within the ideal +-160 mV (finding R2: a threshold
outside that window fails the bench instead of reading as the window's edge).
Prints threshold_error_mv = threshold - 150 mV.
"""
import sys

import argelsim as sim

sys.path.insert(0, str(sim.ROOT))
from meas import MeasError, probes  # noqa: E402

OUTER = 6


def main():
    env = sim.signoff_env()
    log = sim.run(*sim.search(OUTER, [0], env, env["dir"] / "search"))
    found = probes.parse_probes(log)
    t = probes.threshold(found[(OUTER, 0)], sim.IDEAL_MV[OUTER])
    print(f"threshold_error_mv = {t - sim.IDEAL_MV[OUTER]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, sim.BenchError, KeyError) as exc:
        print(f"mismatch failed: {exc}", file=sys.stderr)
        sys.exit(1)
