#!/usr/bin/env python3
"""The `trim_mismatch` bench: one mismatched die's seven comparators, each trimmed (outside CI).

signoff runs it once for each fixed-seed mismatch sample at the corners of its rows
(signoff/trim_mismatch/argel_trim_mismatch.toml; `make trim-mismatch`): one sample is one die.
Each of the die's seven comparators (their extractions) is searched at all 16 trim codes in one
block run with its timing figures, flash's runs (benches/argelsim.py) with a 1 mV last step at the
predicted codes (PREDICT_STEPS, where flash's is 0.5 mV), `workers` ngspice processes at a time.
Block run k first passes over k * DIE_DRAWS numbers of the sample's
mismatch stream (argelsim.draw_skip), so that the seven comparators take disjoint parts of one
seed's draw, as seven comparators of one netlist do; without it the seven drew the same numbers
device by device (doc/notes/trim_mismatch.md, failure 1). The seven curves and timing figures
are the die's model (meas.model, all seven comparators), and the trim search (rtl/trim_search.sv)
runs on it over the 256-step staircase, as in production: its seven codes are the die's.

Prints, for each comparator (its cell name in the figure's name): trimmed_error_<cell>_mv, its
block run's threshold at the search's code less its ideal; code_<cell>, the search's code;
nearest_code_<cell>, the code nearest the ideal on the curve; code_margin_<cell>, the codes left
between the search's code and the nearer end of the range (-8 .. +7); untrimmed_error_<cell>_mv
at code 0. Then trimmed_error_mv, the outer comparator's (cmp_p150: the first row of this bench),
trimmed_error_worst_mv (the seven's largest in size, with its sign), code_margin_min and
trim_conversions. Each block-run threshold is read to +-READING_MV (half the search's last step);
the whole circuit adds its distance from the block runs (flash's block_agreement). Writes
trim_mismatch.json in $SIGNOFF_DIR (read by benches/trim_summary.py).
"""
import argparse
import json
import os

import argelsim as sim
import modelsim
from argelsim import COMPARATORS, IDEAL_MV, OUTER
from flash import ALL_CODES, block_runs
from meas import curve, model, trim

DIE_DRAWS = 16384      # mismatch draws of the seed a comparator's block run may take: one block run
                       # took 4414 (its comparator 1326 of them), measured on the decks'
                       # expanded netlists (doc/notes/trim_mismatch.md, failure 1)
PREDICT_STEPS = 3      # probes of a predicted code's +-4 mV window: 1 mV steps, about 15 % fewer
                       # conversions than flash's four (doc/notes/trim_mismatch.md, cost)
READING_MV = 0.5       # the last probe steps are 0.25 mV (first two codes, or a window searched
                       # again) and 1 mV (predicted codes): each threshold within +-0.5 mV


def die_seed():
    """The sample's seed (SIGNOFF_SEED): the die's name in every figure and in the summary."""
    raw = os.environ.get("SIGNOFF_SEED", "")
    try:
        return int(raw)
    except ValueError:
        raise sim.BenchError(f"SIGNOFF_SEED is {raw!r}: this bench runs on mismatch samples "
                             "(signoff sim ... --samples N, or the row's samples)") from None


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=2,
                    help="ngspice processes at a time for the die's seven block runs (default 2)")
    args = ap.parse_args()
    if not 1 <= args.workers <= 7:
        raise sim.BenchError(f"--workers {args.workers}: 1 to 7 (one a block run)")
    env = sim.signoff_env()
    seed = die_seed()
    folder = env["dir"]
    skip = {k: k * DIE_DRAWS for k in range(7)}
    curves, params = block_runs(env, folder / "blocks", timed=True, workers=args.workers,
                                skip_draws=skip, predict_steps=PREDICT_STEPS)
    path = folder / "model_params.txt"
    model.write_params(path, curves, params,
                       f"Argel model of one mismatched die (seed {seed}): its seven block runs,"
                       f" corner {env['SIGNOFF_CORNER']} ({env['vdd']} V, {env['SIGNOFF_TEMP']} C)")
    codes, conversions = modelsim.search(path, folder / "model")

    rows = {}
    for k in range(7):
        t, ideal, code = curves[k], IDEAL_MV[k], codes[k]
        rows[COMPARATORS[k]] = {
            "code": code,
            "nearest_code": curve.nearest_code(t, ideal),
            "code_margin": trim.code_margin(code),
            "trimmed_error_mv": t[code] - ideal,
            "untrimmed_error_mv": t[0] - ideal,
            "step_max_mv": max(curve.steps(t)),
            "monotonic_faults": curve.check_monotonic(t),
            "thresholds_mv": {str(c): t[c] for c in ALL_CODES},
            "timing": params[k],
        }
    die = {"seed": seed, "corner": env["SIGNOFF_CORNER"], "vdd": env["vdd"],
           "temp": env["SIGNOFF_TEMP"], "reading_mv": READING_MV, "die_draws": DIE_DRAWS,
           "predict_steps": PREDICT_STEPS,
           "trim_conversions": conversions, "comparators": rows}
    (folder / "trim_mismatch.json").write_text(json.dumps(die, indent=1))
    worst = trim.read_die(folder / "trim_mismatch.json")   # the summary's own reader, as a check

    print(f"# die {seed}, corner {env['SIGNOFF_CORNER']}: block-run thresholds (+-{READING_MV} mV"
          " reading) at the trim search's codes on the die's model; margin = codes left to the"
          " nearer end of -8 .. +7")
    print("# cell      code nearest margin  trimmed_mV  untrimmed_mV  step_max_mV")
    for cell, r in rows.items():
        print(f"# {cell:8s} {r['code']:+5d} {r['nearest_code']:+7d} {r['code_margin']:6d}"
              f" {r['trimmed_error_mv']:+11.3f} {r['untrimmed_error_mv']:+13.3f}"
              f" {r['step_max_mv']:12.3f}")
    for cell, r in rows.items():
        print(f"trimmed_error_{cell}_mv = {r['trimmed_error_mv']:.3f}")
        print(f"code_{cell} = {r['code']}")
        print(f"nearest_code_{cell} = {r['nearest_code']}")
        print(f"code_margin_{cell} = {r['code_margin']}")
        print(f"untrimmed_error_{cell}_mv = {r['untrimmed_error_mv']:.3f}")
    print(f"trimmed_error_mv = {rows[COMPARATORS[OUTER]]['trimmed_error_mv']:.3f}")
    print(f"trimmed_error_worst_mv = {worst.worst_error_mv:.3f}")
    print(f"code_margin_min = {min(r['code_margin'] for r in rows.values())}")
    print(f"monotonic_faults = {sum(r['monotonic_faults'] for r in rows.values())}")
    print(f"trim_conversions = {conversions}")


if __name__ == "__main__":
    sim.bench_main("trim_mismatch", main)
