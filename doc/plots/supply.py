#!/usr/bin/env python3
"""Writes doc/plots/supply_tt.png: a code fused at 1.2 V 27 C, each threshold's error over supply
and temperature (design review D5), from the supply bench's supply.json.

Usage: python3 doc/plots/supply.py build/signoff/supply_tt/spec/supply/tt/supply.json OUT_PNG
Needs matplotlib (doc/plots/requirements.txt); CI does not run it.
"""
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(path, out):
    r = json.loads(pathlib.Path(path).read_text())
    ideal = [(k - 3) * 50 for k in range(7)]
    fig, ax = plt.subplots(figsize=(6.0, 3.8), dpi=72)
    for name, errs in r["errors_mv"].items():
        if len(errs) != 7:
            sys.exit(f"{name}: {len(errs)} errors, expected 7")
        style = "k-o" if name.startswith("trim") else ".-"
        label = name.replace("trim_", "trim ").replace("v", ".").replace("_m", " -").replace("_", " ")
        ax.plot(ideal, errs, style, label=label, linewidth=1.6 if name.startswith("trim") else 0.9)
    for lim in (-25, 25):
        ax.axhline(lim, color="red", linewidth=0.6)
    ax.set_xlabel("ideal threshold (mV of VINP - VINN)")
    ax.set_ylabel("threshold at the fused code - ideal (mV)")
    ax.set_title("fused at 1.2 V 27 C, tt, block runs (cmp_p150 extracted)", fontsize=9)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7, ncol=3, loc="upper left")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: supply.py SUPPLY_JSON OUT_PNG")
    main(sys.argv[1], sys.argv[2])
