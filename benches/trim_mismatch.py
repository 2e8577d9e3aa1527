#!/usr/bin/env python3
"""The `trim_mismatch` bench: one mismatched die's outer comparator, trimmed (outside CI).

signoff runs it once for each fixed-seed mismatch sample at the corners of its row
(signoff/trim_mismatch/argel_trim_mismatch.toml; `make trim-mismatch`). The die's cmp_p150 (its
extraction) is searched at all 16 trim codes in one block run with its timing figures, the same
run as flash's (benches/argelsim.py); those figures become a partial model of cmp_p150 alone
(meas.model, +argel_comparators), and the trim search (rtl/trim_search.sv) runs on it over the
256-step staircase, as in production: its code for cmp_p150 is the die's (its other six channels
see no comparator and are not read). Prints trimmed_error_mv, the block run's threshold at that
code less +150 mV, with the code, the code nearest the ideal on the curve, the untrimmed error at
code 0, and the curve's largest step.
"""
import argelsim as sim
import modelsim
from argelsim import COMPARATORS, IDEAL_MV, OUTER
from flash import ALL_CODES, block_runs
from meas import model


def main():
    env = sim.signoff_env()
    curves, params = block_runs(env, env["dir"], codes={OUTER: ALL_CODES}, timed=True)
    t = curves[OUTER]
    ideal = IDEAL_MV[OUTER]
    path = env["dir"] / "model_params.txt"
    model.write_params(path, curves, params,
                       f"Argel partial model ({COMPARATORS[OUTER]} alone): one mismatched die's"
                       f" block run, corner {env['SIGNOFF_CORNER']}", comparators=[OUTER])
    codes, _ = modelsim.search(path, env["dir"] / "model", only=[OUTER])
    code = codes[OUTER]
    nearest = min(ALL_CODES, key=lambda c: abs(t[c] - ideal))
    steps = [t[c] - t[c + 1] for c in ALL_CODES[:-1]]
    print("# " + " ".join(f"{c:+d}:{t[c]:.3f}" for c in ALL_CODES))
    print(f"code = {code}")
    print(f"nearest_code = {nearest}")
    print(f"untrimmed_error_mv = {t[0] - ideal:.3f}")
    print(f"step_max_mv = {max(steps):.3f}")
    print(f"trimmed_error_mv = {t[code] - ideal:.3f}")


if __name__ == "__main__":
    sim.bench_main("trim_mismatch", main)
