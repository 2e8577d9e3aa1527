#!/usr/bin/env python3
"""Writes doc/plots/unfinished_slow.png: THERM4's flip time against the input's distance to the
boundary where it flips, with the clock's high phase cut short (bench `unfinished`, slow).

Usage: python3 doc/plots/unfinished.py OUT_PNG LABEL=POST_LOG [LABEL=POST_LOG ...]
Each POST_LOG is the bench's post.log (benches/unfinished_post.py: its '# flip' lines and its
figures), e.g. build/signoff/unfinished_slow/spec/unfinished/slow/post.log. Draws each run's
flip times, its fitted line t = a - tau ln(d) over the fit range, and the capture edge.
Needs matplotlib (doc/plots/requirements.txt); CI does not run it. Fails on a missing figure.
"""
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FLIP = re.compile(r"^# flip: conversion \d+, (\S+) uV above the boundary, THERM4 full at (\S+) ns$",
                  re.M)
FIT_UV = (3.0, 100.0)     # benches/unfinished_post.py FIT_MIN_UV, FIT_MAX_UV


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        sys.exit(f"{name}: {len(found)} values in the post log, expected one")
    return float(found[0])


def main(out, runs):
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=72)
    for label, log in runs:
        text = pathlib.Path(log).read_text()
        pts = sorted((float(d), float(t)) for d, t in FLIP.findall(text) if t != "inf")
        if not pts:
            sys.exit(f"{log}: no flip lines")
        tau = figure(text, "tau_latch_ps") * 1e-3
        rate = figure(text, "unfinished_rate_log10")
        fit = [(d, t) for d, t in pts if FIT_UV[0] <= d <= FIT_UV[1]]
        # the fitted line through the fit range's points with the printed tau
        a = sum(t + tau * math.log(d) for d, t in fit) / len(fit)
        line = ax.semilogx([d for d, _ in pts], [t for _, t in pts], "o",
                           label=f"{label}: tau {tau * 1e3:.0f} ps, rate 1e{rate:.1f}")
        xs = [0.3, 1000.0]
        ax.semilogx(xs, [a - tau * math.log(x) for x in xs], "-", linewidth=0.8,
                    color=line[0].get_color())
    ax.axhline(figure(pathlib.Path(runs[0][1]).read_text(), "capture_ns"), color="red",
               linewidth=0.8, label="capture edge")
    ax.set_xlabel("input above the boundary where THERM4 flips (uV)")
    ax.set_ylabel("CLK pin 50 % to THERM4 full (ns)")
    ax.set_title("cmp_p50 extracted, slow, clock's high phase cut short", fontsize=9)
    ax.set_ylim(0, 5.5)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 3 or any("=" not in a for a in sys.argv[2:]):
        sys.exit("usage: python3 doc/plots/unfinished.py OUT_PNG LABEL=POST_LOG [...]")
    main(sys.argv[1], [tuple(a.split("=", 1)) for a in sys.argv[2:]])
