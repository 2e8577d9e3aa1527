#!/usr/bin/env python3
"""The `drift` bench (stretch): trimmed at 27 C, the seven thresholds at 105 C.

At its corner (tt), each comparator's code nearest its ideal transition at 27 C, then each
comparator's threshold at that code at 105 C; both from the block runs' closed-loop search (block
runs, not the whole circuit's ramp: a cheaper stand-in for the transitions, said so in the README).
The 27 C code is found by walking along the trim curve from code 0 towards the ideal transition
until two neighbouring codes bracket it (the curve falls with the code; flash holds it monotonic at
every corner), then taking the nearer: the code nearest the ideal on flash's full 16-code curve, in
about a quarter of the searches. flash trims with the RTL search on the model, which rounds to the
nearer code in whole staircase steps (1.5625 mV): where the two bracketing codes lie within a step
of equally far, the two rules may pick different codes (at tt in the run of 19:35 UTC they agreed
on all seven). Prints error_105c_mv, the worst distance from ideal at 105 C as a bound: the
block run's threshold lies in a last bracket of READING_MV (its first search: ideal +-256 mV in
eleven probes), so half of it is added, as trimmed_transitions adds half a staircase step. It is
a block-run figure: the whole circuit's transitions lie up to the row block_agreement's distance
(at most 2.5 mV) from the block runs', which this bench does not add (README, results).
"""
import argelsim as sim
import flash
from meas import MeasError

HOT_C = 105
# the single-code block run's last bracket: 2 * 256 mV / 2**11 = 0.25 mV
READING_MV = 2 * sim.FIRST_HALF * sim.UNIT_MV / 2 ** sim.FIRST_STEPS


def next_code(known, c, ideal):
    """The next code to search on a falling trim curve, or None once two codes bracket the ideal.

    known: code -> threshold mV measured so far (holding c); the threshold falls as the code rises.
    """
    t = known[c]
    step = 1 if t > ideal else -1
    n = c + step
    if not -8 <= n <= 7 or n in known:
        return None
    back = known.get(c - step)
    if back is not None and (back - ideal) * (t - ideal) <= 0:
        return None
    return n


def nearest_known(known, ideal):
    """The searched code nearest the ideal (ties: lower |C|, then lower C, as meas.curve)."""
    if not known:
        raise MeasError("no code searched")
    return min(known, key=lambda c: (abs(known[c] - ideal), abs(c), c))


def bracket_codes(env, folder):
    """Per comparator, the code nearest its ideal at the corner's temperature."""
    known = {k: {} for k in range(7)}
    todo = {k: 0 for k in range(7)}
    walk = 0
    while todo:
        got, _ = flash.block_runs(env, folder / f"walk{walk:02d}",
                                  codes={k: [c] for k, c in todo.items()}, timed=False)
        walk += 1
        for k, pts in got.items():
            known[k].update(pts)
        todo = {k: n for k in todo
                if (n := next_code(known[k], todo[k], sim.IDEAL_MV[k])) is not None}
    return [nearest_known(known[k], sim.IDEAL_MV[k]) for k in range(7)]


def main():
    env = sim.signoff_env()
    codes = bracket_codes(env, env["dir"] / "at27")
    hot, _ = flash.block_runs(env, env["dir"] / "at105", temp=HOT_C,
                              codes={k: [codes[k]] for k in range(7)}, timed=False)
    errs = [hot[k][codes[k]] - sim.IDEAL_MV[k] for k in range(7)]
    print("# codes picked at 27 C: " + " ".join(str(c) for c in codes))
    print("# block-run thresholds at 105 C less ideal (mV, read to +-%.3f): " % (READING_MV / 2)
          + " ".join(f"{e:+.3f}" for e in errs))
    print(f"error_105c_mv = {max(abs(e) for e in errs) + READING_MV / 2:.3f}")


if __name__ == "__main__":
    sim.bench_main("drift", main)
