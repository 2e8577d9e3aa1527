#!/usr/bin/env python3
"""Writes doc/plots/resolve_od_slow.png: the outer comparator's resolve time against overdrive.

Usage: python3 doc/plots/resolve_od.py POST_LOG OUT_PNG
POST_LOG is the resolve_od bench's post.log (benches/resolve_od_post.py's printed figures, in
build/signoff/resolve_od_slow/spec/resolve_od/slow/ after `make resolve-od`). Prints the
regeneration time constant tau fitted to the slower direction, t = t0 - tau ln(od), least squares.
Needs matplotlib (doc/plots/requirements.txt); CI does not run it. Fails on a missing figure.
"""
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OVERDRIVES_MV = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0)
LIMIT_NS = 2.0       # the locked row resolve_time, at 2 mV


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        sys.exit(f"{name}: {len(found)} values in the post log, expected one")
    return float(found[0])


def main(log, out):
    text = pathlib.Path(log).read_text()
    lab = {od: f"{od:g}".replace(".", "p") for od in OVERDRIVES_MV}
    rise = [figure(text, f"resolve_rise_{lab[od]}_ns") for od in OVERDRIVES_MV]
    fall = [figure(text, f"resolve_fall_{lab[od]}_ns") for od in OVERDRIVES_MV]
    worst = [max(r, f) for r, f in zip(rise, fall)]
    x = [math.log(od) for od in OVERDRIVES_MV]
    mx, my = sum(x) / len(x), sum(worst) / len(worst)
    tau = -sum((a - mx) * (b - my) for a, b in zip(x, worst)) / sum((a - mx) ** 2 for a in x)
    print(f"tau_ps = {tau * 1e3:.1f}")
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=72)
    ax.semilogx(OVERDRIVES_MV, rise, "o-", label="rising (THERM 0 to 1)")
    ax.semilogx(OVERDRIVES_MV, fall, "s-", label="falling (THERM 1 to 0)")
    ax.axhline(LIMIT_NS, color="red", linewidth=0.8, label="resolve_time limit (at 2 mV)")
    ax.set_xlabel("overdrive past the threshold (mV)")
    ax.set_ylabel("CLK pin 50 % to THERM 90/10 % (ns)")
    ax.set_title(f"cmp_p150 extracted, slow (ss 1.08 V -40 C), code 0; tau = {tau * 1e3:.0f} ps",
                 fontsize=9)
    ax.set_ylim(0, LIMIT_NS * 1.1)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: resolve_od.py POST_LOG OUT_PNG")
    main(sys.argv[1], sys.argv[2])
