#!/usr/bin/env python3
"""The `trim_mismatch` bench: one mismatched die's outer comparator, trimmed (outside CI).

signoff runs it once for each fixed-seed mismatch sample at the corners of its row
(signoff/trim_mismatch/argel_trim_mismatch.toml; `make trim-mismatch`). The die's cmp_p150 (its
extraction) is searched at all 16 trim codes in one block run, the same run as flash's
(benches/argelsim.py); the code whose threshold lies nearest the ideal transition, +150 mV, is
the one the production trim picks from such a curve. Prints trimmed_error_mv, that threshold
less +150 mV, with the code, the untrimmed error at code 0, and the curve's largest step.
"""
import argelsim as sim
from argelsim import IDEAL_MV, OUTER
from flash import ALL_CODES, block_runs


def main():
    env = sim.signoff_env()
    curves, _ = block_runs(env, env["dir"], codes={OUTER: ALL_CODES}, timed=False)
    t = curves[OUTER]
    ideal = IDEAL_MV[OUTER]
    code = min(ALL_CODES, key=lambda c: abs(t[c] - ideal))
    steps = [t[c] - t[c + 1] for c in ALL_CODES[:-1]]
    print("# " + " ".join(f"{c:+d}:{t[c]:.3f}" for c in ALL_CODES))
    print(f"code = {code}")
    print(f"untrimmed_error_mv = {t[0] - ideal:.3f}")
    print(f"step_max_mv = {max(steps):.3f}")
    print(f"trimmed_error_mv = {t[code] - ideal:.3f}")


if __name__ == "__main__":
    sim.bench_main("trim_mismatch", main)
