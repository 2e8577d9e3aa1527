#!/usr/bin/env python3
"""Post script of the `noise` deck (benches/noise.sp): the input-referred noise estimate.

Reads, in $SIGNOFF_DIR, the deck's printed balance, transconductance and branch current
(run.log), the frozen state's output current noise spectrum (noise.txt) and the block run's
transient (tran.txt); prints (meas.noise gives the method):
  t_int_ps        the integration window: CKI rising through VDD/2 to the outputs' mean falling
                  50 mV below VDD (the latch's NMOS conduct), second conversion (edge at 6 ns)
  cx_ff           the integration node's capacitance as the branch current sees it, where the
                  nodes fall through VDD - 0.15 V (the frozen state's level)
  density_nv      the input-referred density at 100 MHz (the white floor), nV/sqrt(Hz)
  noise_int_mv    the integration phase's noise over its window, referred to the input
  noise_reset_mv  the integration nodes' reset (kT/C) noise, referred to the input
  noise_rms_mv    both in quadrature: the estimate
  flicker_share   the share of noise_int's variance below 10 MHz (the flicker region)
Exits 1 when a file is missing or garbled or a figure is missing.
"""
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError, noise  # noqa: E402
from meas.ramp import read_waves  # noqa: E402

X_HELD_BELOW_VDD = 0.15      # V, as benches/noise.sp holds the integration nodes
SECOND_EDGE_S = 5.9e-9       # the transient's second conversion: its clock PWL edge is at 6 ns
DENSITY_AT_HZ = 1e8
FLICKER_BELOW_HZ = 1e7


def printed(log, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise MeasError(f"run.log holds {len(found)} lines '{name} = ...', expected one")
    return float(found[0])


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise MeasError(f"not run by signoff: {key} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except FileNotFoundError:
        raise MeasError(f"no run.log in {folder}") from None
    gm = printed(log, "gm_us") * 1e-6
    ibranch = printed(log, "ibranch_ua") * 1e-6
    freq, dens = read_waves(folder / "noise.txt", 1)
    dens = dens[:, 0]
    t, w = read_waves(folder / "tran.txt", 5)
    cki, x1, x2, o1, o2 = (w[:, j] for j in range(5))
    start, end = noise.integration_window(t, cki, o1, o2, vdd, SECOND_EDGE_S)
    t_int = end - start
    c_x = noise.node_capacitance(t, x1, x2, vdd - X_HELD_BELOW_VDD, start, ibranch)
    est = noise.input_referred(freq, dens, gm, t_int, c_x, temp)
    share = noise.window_variance(freq, dens, t_int, upto=FLICKER_BELOW_HZ) / (est["int"] * gm) ** 2
    density = float(np.exp(np.interp(np.log(DENSITY_AT_HZ), np.log(freq), np.log(dens)))) / gm
    print(f"t_int_ps = {t_int * 1e12:.2f}")
    print(f"cx_ff = {c_x * 1e15:.2f}")
    print(f"density_nv = {density * 1e9:.3f}")
    print(f"noise_int_mv = {est['int'] * 1e3:.4f}")
    print(f"noise_reset_mv = {est['reset'] * 1e3:.4f}")
    print(f"noise_rms_mv = {est['total'] * 1e3:.4f}")
    print(f"flicker_share = {share:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasError as exc:
        print(f"noise post failed: {exc}", file=sys.stderr)
        sys.exit(1)
