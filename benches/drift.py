#!/usr/bin/env python3
"""The `drift` bench (stretch): trimmed at 27 C, the seven thresholds at 105 C.

At its corner (tt), each comparator's 16-code curve at 27 C (the block runs of `flash`), the code
nearest its ideal transition, then each comparator's threshold at that code at 105 C (block runs,
not the whole circuit's ramp: a cheaper stand-in for the transitions, said so in the README).
Prints error_105c_mv, the worst distance from ideal at 105 C.
"""
import sys

import argelsim as sim
import flash

sys.path.insert(0, str(sim.ROOT))
from meas import MeasError, curve  # noqa: E402

HOT_C = 105


def main():
    env = sim.signoff_env()
    cold = flash.measure_curves(env, env["dir"] / "at27")
    codes = [curve.nearest_code(cold[k], sim.IDEAL_MV[k]) for k in range(7)]
    hot = flash.measure_curves(env, env["dir"] / "at105", temp=HOT_C, codes=codes)
    err = max(abs(hot[k][codes[k]] - sim.IDEAL_MV[k]) for k in range(7))
    print(f"error_105c_mv = {err:.3f}")
    print("# codes picked at 27 C: " + " ".join(str(c) for c in codes))


if __name__ == "__main__":
    try:
        main()
    except (MeasError, sim.BenchError) as exc:
        print(f"drift failed: {exc}", file=sys.stderr)
        sys.exit(1)
