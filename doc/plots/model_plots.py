#!/usr/bin/env python3
"""Writes the datasheet's model curves from one flash run (its folder in build/signoff):
  doc/plots/transfer_<corner>.png   the model's CODE against the input, trimmed (its fine staircase,
                                    model/model_ramp.txt), with the ideal transitions
  doc/plots/spectrum_<corner>.png   the spectrum of the model's 19 MHz sine record (flash.json's
                                    sine_codes, 4096 coherent conversions), with its ENOB

Usage: python3 doc/plots/model_plots.py build/signoff/argel/spec/flash/tt
Needs matplotlib (doc/plots/requirements.txt); CI does not run it.
"""
import json
import pathlib
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from meas import model  # noqa: E402
from meas.enob import CYCLES, N_RECORD, enob_bits  # noqa: E402


def transfer(folder, r, out):
    vin, _, codes = model.read_record(folder / "model" / "model_ramp.txt", 9000)
    v = np.array(vin) / 1e3
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=72)
    ax.step(v, codes, where="post", label="model, trimmed")
    ideal = np.clip(np.floor(v / 50.0) + 4, 0, 7)
    ax.step(v, ideal, where="post", linestyle=":", color="grey", label="ideal")
    ax.set_xlabel("VINP - VINN (mV)")
    ax.set_ylabel("CODE")
    ax.set_xlim(-225, 225)
    ax.set_title(f"Argel transfer function (model), {r['corner']} ({r['vdd']} V, {r['temp']} C),"
                 f" codes {' '.join(str(c) for c in r['codes'])}", fontsize=9)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(out)


def spectrum(r, out):
    codes = np.array(r["sine_codes"])
    y = codes - 3.5
    p = np.abs(np.fft.rfft(y)) ** 2
    p[0] = 0.0
    db = 10 * np.log10(np.maximum(p / p[CYCLES], 1e-12))
    f = np.arange(len(p)) * 200.0 / N_RECORD
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=72)
    ax.plot(f[1:], db[1:], linewidth=0.6)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBc")
    ax.set_ylim(-110, 5)
    ax.set_title(f"Argel model, 19 MHz sine at -0.5 dBFS, {r['corner']}: ENOB "
                 f"{enob_bits(codes):.2f} bits (4096 coherent conversions)", fontsize=9)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main(folder):
    folder = pathlib.Path(folder)
    r = json.loads((folder / "flash.json").read_text())
    here = pathlib.Path(__file__).parent
    transfer(folder, r, here / f"transfer_{r['corner']}.png")
    spectrum(r, here / f"spectrum_{r['corner']}.png")
    print(here / f"transfer_{r['corner']}.png", here / f"spectrum_{r['corner']}.png")


if __name__ == "__main__":
    main(sys.argv[1])
