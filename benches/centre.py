#!/usr/bin/env python3
"""The `centre` bench (outside CI, `make centre`): where each comparator's code 0 sits in the
untrimmed window at the slow corner.

The specification's untrimmed window is ideal -54 .. +46 mV at ss 1.08 V, -40 and 105 C (row
untrimmed_outer_mismatch, on the outer comparator), centred at ideal - 4 mV, where t(0) = t_bal -
delta/2 puts code 0 when the pair balances on the ideal. Each comparator's pair is sized so that
the midpoint of its code-0 thresholds at -40 and 105 C sits there (design plan, "Beyond the
specification": each comparator re-centred on its own extraction). The two outer comparators
sit off that centre, toward their ideal at fast, where their thresholds lie farthest out (the
pair's overdrive is highest): by the least that leaves each 26 to 28 mV of trim reach at fast
(row trim_reach, at least 26 mV, bench reach), cmp_p150 at -7.5 mV and cmp_m150 at +1 mV (at -6
and 0 mV, flash read 25.0 and 25.9 mV at fast once the cross pairs were 6 um: doc/notes/
comparator.md, failure 22); cmp_p150's untrimmed window at slow keeps more than 12 mV to each
edge (rows untrimmed_outer_mismatch and outer_window_3sigma). Fourteen block runs (the flash bench's, code 0
alone), seven at a time. Prints per comparator its code-0 threshold less its ideal at both temperatures, the midpoint and
the swing, and centre_error_mv, the largest distance of a midpoint from its target.
"""
import argelsim as sim
import flash
from argelsim import COMPARATORS

TEMPS_C = (-40, 105)
CENTRE_MV = -4.0                 # the untrimmed window's centre, from ideal
TARGET_MV = {0: 1.0, 6: -7.5}    # the outer comparators' code 0 (see above)


def main():
    env = sim.signoff_env()
    at = {}
    for temp in TEMPS_C:
        got, _ = flash.block_runs(env, env["dir"] / f"t{temp:+d}", temp=temp,
                                  codes={k: [0] for k in range(7)}, timed=False)
        at[temp] = {k: got[k][0] - sim.IDEAL_MV[k] for k in range(7)}
    worst = 0.0
    for k in range(7):
        lo, hi = at[TEMPS_C[0]][k], at[TEMPS_C[1]][k]
        mid = (lo + hi) / 2
        target = TARGET_MV.get(k, CENTRE_MV)
        worst = max(worst, abs(mid - target))
        print(f"# {COMPARATORS[k]}: code 0 at {lo:+.2f} mV (-40 C), {hi:+.2f} mV (105 C) from "
              f"ideal; midpoint {mid:+.2f} mV (target {target:+.1f}), swing {hi - lo:.2f} mV")
    print(f"centre_error_mv = {worst:.3f}")


if __name__ == "__main__":
    sim.bench_main("centre", main)
