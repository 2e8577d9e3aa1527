#!/usr/bin/env python3
"""Writes doc/plots/trim_curves_<corner>.png from a flash run's flash.json (the datasheet's curve).

Usage: python3 doc/plots/trim_curves.py build/signoff/argel/spec/flash/tt/flash.json
Needs matplotlib (doc/plots/requirements.txt); CI does not run it.
"""
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(path):
    r = json.loads(pathlib.Path(path).read_text())
    codes = list(range(-8, 8))
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=72)
    for k, (name, curve) in enumerate(r["thresholds_mv"].items()):
        ideal = (k - 3) * 50
        ax.plot(codes, [curve[str(c)] - ideal for c in codes], marker=".", label=name)
    ax.axhline(0, color="black", linewidth=0.6)
    ax.set_xlabel("trim code C")
    ax.set_ylabel("threshold - ideal (mV)")
    ax.set_title(f"Argel trim curves (all seven extracted), {r['corner']} "
                 f"({r['vdd']} V, {r['temp']} C), block runs of the flash bench", fontsize=9)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7, ncol=2)
    out = pathlib.Path(__file__).with_name(f"trim_curves_{r['corner']}.png")
    fig.tight_layout()
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main(sys.argv[1])
