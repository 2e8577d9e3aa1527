#!/usr/bin/env python3
"""The `model_step` bench: one comparator's trim curve as the model holds it (the planted fault
that must move a figure of the model is caught here, design plan "Budgets", CI time).

A block run of one comparator (default cmp_p100; argument: its name) at all 16 codes, with its
decision delays and aperture, the same run as flash's; those figures written as a partial model's
parameter file (that comparator alone); the model's transition at each of the 16 codes read off
its fine staircase (benches/modelsim.py); from them the model's steps. Prints model_step_min_mv,
model_step_max_mv (judged as the own rows trim_step_min and trim_step_max judge the block runs'),
model_monotonic_faults, and the largest distance between the model's curve and the block run's
(model_curve_error_mv: the fine staircase's reading, at most 0.025 mV plus the file's rounding).
Run outside the main sign-off (signoff/model_step/argel_model_step.toml, `make model-step`), at
one corner; about a seventh of flash's block runs.
"""
import sys

import argelsim as sim
import modelsim
from argelsim import COMPARATORS
from flash import ALL_CODES, block_runs
from meas import curve, model


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "cmp_p100"
    if name not in COMPARATORS:
        raise sim.BenchError(f"no comparator {name!r} (one of {', '.join(COMPARATORS)})")
    k = COMPARATORS.index(name)
    env = sim.signoff_env()
    folder = env["dir"]
    curves, params = block_runs(env, folder / "blocks", codes={k: ALL_CODES}, timed=True)
    path = folder / "model_params.txt"
    model.write_params(path, curves, params,
                       f"Argel partial model ({name} alone): block run of the model_step bench at "
                       f"corner {env['SIGNOFF_CORNER']} ({env['vdd']} V, {env['SIGNOFF_TEMP']} C)",
                       comparators=[k])
    held = modelsim.curve(path, k, folder / "model")
    steps = curve.steps(held)
    print(f"model_step_min_mv = {min(steps):.3f}")
    print(f"model_step_max_mv = {max(steps):.3f}")
    print(f"model_monotonic_faults = {curve.check_monotonic(held)}")
    print(f"model_curve_error_mv = {max(abs(held[c] - curves[k][c]) for c in ALL_CODES):.3f}")
    print(f"# {name}: the model's threshold (mV) at codes -8..7: "
          + " ".join(f"{held[c]:.2f}" for c in ALL_CODES))


if __name__ == "__main__":
    sim.bench_main("model_step", main)
