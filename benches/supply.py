#!/usr/bin/env python3
"""The `supply` bench (design review D5): a fused code over supply and temperature.

The product's user trims once. At process tt, each comparator's 16-code curve is searched at
1.2 V and 27 C (flash's block runs, with the timing figures), and each comparator's code is fused
as flash trims: the trim search on the model built from those runs (fuse_codes); then
every comparator's threshold at its fused code is searched again, by block runs, at each
condition of CONDITIONS: 1.08 and 1.32 V at 27 C, -40 and 105 C at 1.2 V, and the four
supply-temperature corners. Block runs, not the whole circuit: within 2.5 mV of it at every
corner (row block_agreement), said so with the figures.

Prints, per condition, the worst distance from ideal over the seven comparators (err_<cond>_mv),
the worst of all (worst_error_mv) and the worst move from the trim condition (worst_drift_mv);
the whole table as '#' lines (mV from ideal, per comparator per condition), and each condition's
move fitted as an offset and a gain of the thresholds (gain_fit); writes supply.json in
$SIGNOFF_DIR. Runs at most WORKERS ngspice processes at once. Exits 1 when a simulation or a
measurement fails.
"""
import json

import argelsim as sim
import flash
from argelsim import COMPARATORS, IDEAL_MV
from meas import MeasError

ALL_CODES = list(range(-8, 8))
TRIM_VDD, TRIM_TEMP = 1.2, 27.0
# (name, supply V, temperature C); the trim condition is not among them
CONDITIONS = (
    ("1v08_27c", 1.08, 27.0),
    ("1v32_27c", 1.32, 27.0),
    ("1v20_m40c", 1.20, -40.0),
    ("1v20_105c", 1.20, 105.0),
    ("1v08_m40c", 1.08, -40.0),
    ("1v08_105c", 1.08, 105.0),
    ("1v32_m40c", 1.32, -40.0),
    ("1v32_105c", 1.32, 105.0),
)
WORKERS = 3      # the machine is shared: at most three ngspice processes at once


def fuse_codes(curves, params, env, folder):
    """The fused code of each comparator: the trim search (rtl/trim_search.sv) on the model built
    from the trim condition's block runs, as flash trims (flash.on_model)."""
    return flash.on_model(curves, params, env, folder)["codes"]


def errors(thresholds, ideal=IDEAL_MV):
    """[threshold - ideal] in mV for the seven comparators; thresholds: a sequence of seven."""
    if len(thresholds) != 7 or len(ideal) != 7:
        raise MeasError(f"{len(thresholds)} thresholds for {len(ideal)} ideals, expected 7 and 7")
    return [float(t) - float(i) for t, i in zip(thresholds, ideal)]


def worst(table):
    """(signed error mV, comparator index, condition name) of the largest |error| in table, a
    dict condition -> seven errors; ties go to the first condition, then the lower index."""
    if not table:
        raise MeasError("no condition measured")
    best = None
    for name, errs in table.items():
        if len(errs) != 7:
            raise MeasError(f"condition {name}: {len(errs)} errors, expected 7")
        for k, e in enumerate(errs):
            if best is None or abs(e) > abs(best[0]):
                best = (e, k, name)
    return best


def gain_fit(thresholds, moves):
    """(offset mV, scale, largest residual mV) of the least-squares line moves = offset + scale x
    thresholds over the seven comparators: a fused code's move from the trim condition, as an
    offset and a gain (the full scale's relative change) of the whole set of thresholds."""
    x = [float(v) for v in thresholds]
    y = [float(v) for v in moves]
    if len(x) != 7 or len(y) != 7:
        raise MeasError(f"{len(x)} thresholds and {len(y)} moves, expected 7 and 7")
    mx, my = sum(x) / 7, sum(y) / 7
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0.0:
        raise MeasError("the thresholds are all equal: no gain to fit")
    scale = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    offset = my - scale * mx
    return offset, scale, max(abs(b - offset - scale * a) for a, b in zip(x, y))


def format_table(codes, table):
    """The table as '#' lines: one row per comparator, one column per condition."""
    names = list(table)
    head = "# comparator   code  " + "  ".join(f"{n:>10}" for n in names)
    rows = [head]
    for k in range(7):
        cells = "  ".join(f"{table[n][k]:+10.2f}" for n in names)
        rows.append(f"# {COMPARATORS[k]:<12} {codes[k]:+4d}  {cells}")
    rows.append("# worst|mv|          " + "  ".join(
        f"{max(abs(e) for e in table[n]):10.2f}" for n in names))
    return "\n".join(rows)


def main():
    env = sim.signoff_env()
    if abs(env["vdd"] - TRIM_VDD) > 1e-9 or abs(float(env["SIGNOFF_TEMP"]) - TRIM_TEMP) > 1e-9:
        raise sim.BenchError(f"the fused code is trimmed at {TRIM_VDD} V and {TRIM_TEMP:g} C: run "
                             f"this bench at tt (got {env['vdd']} V, {env['SIGNOFF_TEMP']} C)")
    folder = env["dir"]
    # the trim condition: flash's block runs (16 codes and the timing figures), then its trim
    curves, params = flash.block_runs(env, folder / "trim", workers=WORKERS)
    codes = fuse_codes(curves, params, env, folder / "model")
    table = {"trim_1v20_27c": errors([curves[k][codes[k]] for k in range(7)])}
    for name, vdd, temp in CONDITIONS:
        got, _ = flash.block_runs(env, folder / name, codes={k: [codes[k]] for k in range(7)},
                                  temp=None if temp == TRIM_TEMP else temp, timed=False,
                                  vdd=None if vdd == TRIM_VDD else vdd, workers=WORKERS)
        table[name] = errors([got[k][codes[k]] for k in range(7)])
    drift = {n: [e - t for e, t in zip(table[n], table["trim_1v20_27c"])] for n, _, _ in CONDITIONS}
    for name in table:
        print(f"err_{name.removeprefix('trim_')}_mv = {max(abs(e) for e in table[name]):.3f}")
    w, wk, wn = worst(table)
    d, dk, dn = worst(drift)
    print(f"worst_error_mv = {abs(w):.3f}")
    print(f"worst_drift_mv = {abs(d):.3f}")
    print(f"# worst error {w:+.2f} mV: {COMPARATORS[wk]} at {wn}; worst move from the trim "
          f"condition {d:+.2f} mV: {COMPARATORS[dk]} at {dn}")
    print("# threshold at the fused code less the ideal, mV (block runs)")
    print(format_table(codes, table))
    trim_mv = [curves[k][codes[k]] for k in range(7)]
    print("# the move from the trim condition as offset + scale x threshold (least squares)")
    fits = {}
    for name, _, _ in CONDITIONS:
        fits[name] = gain_fit(trim_mv, drift[name])
        off, scale, res = fits[name]
        print(f"# {name:>10}: offset {off:+6.2f} mV, scale {100 * scale:+6.2f} %, "
              f"largest residual {res:.2f} mV")
    result = {"corner": env["SIGNOFF_CORNER"], "codes": codes,
              "conditions": {n: {"vdd": v, "temp": t} for n, v, t in CONDITIONS},
              "errors_mv": table, "drift_mv": drift,
              "gain_fit": {n: {"offset_mv": f[0], "scale": f[1], "residual_mv": f[2]}
                           for n, f in fits.items()},
              "curves_mv": {COMPARATORS[k]: {str(c): curves[k][c] for c in ALL_CODES}
                            for k in range(7)}}
    (folder / "supply.json").write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    sim.bench_main("supply", main)
