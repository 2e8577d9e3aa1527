#!/usr/bin/env python3
"""Post script of the `unfinished` deck (benches/unfinished.sp): a decision cut short.

Reads, in $SIGNOFF_DIR, the deck's printed lines (run.log) and its two records (wrdata of the CLK
pin, CKI, THERM4, DP, DN, CODE0..2, O1, O2, O1B, O2B): unfinished_normal.txt (transient 1, the
normal clock) and
unfinished_cut.txt (transient 2, the high phase cut short). Conversion n of either transient has
its clock PWL edge at 1 + 5 n ns; every time below is from that conversion's CLK pin rising 50 %
crossing, the capture edge is the next one.

- The comparator: each 'timed N SGN OD' conversion of transient 1 is timed by meas.timing.resolve
  (THERM4 to 90 % rising, 10 % falling); meas.metastable.time_constant fits the decision times
  against ln(overdrive), one intercept a direction: tau_comp_ps.
- The latch: in transient 2, each 'cut N DUV Q' probe (DUV from the threshold) and 'step N D'
  conversion (D from the boundary), each after a conversion at threshold - 50 mV, whose THERM4
  ends high (the side where it flips from 0) lies
  DUV less the printed 'boundary' (from the threshold), or D, from the boundary (uV); its
  flip time is when THERM4 last reached its full high level (meas.metastable.flip_time, up to
  WINDOW_AFTER_NS after the capture edge). Those from FIT_MIN_UV to FIT_MAX_UV (beyond the
  numerics' floor, inside the regime where the latch's regeneration sets the time) give
  tau_latch_ps and the intercept.
- The rate: meas.metastable.unfinished_rate with the precharge instants (CKI falling 50 %: the
  mean over transient 1's timed conversions and over transient 2's probes) and the capture edge
  (the mean period), over the seven comparators, the input spread evenly over the 0.4 V full
  scale: unfinished_rate_log10 (log10 of the rate a conversion).
- The encoder's delay: the latest time, in transient 1's timed conversions, from THERM4 reaching
  its full level to the last CODE pin reaching its own (encoder_lag_ns). A THERM bit that reaches
  its full level later than the capture edge less that delay leaves CODE moving at the capture
  edge, where the adders' carries can make it neither of the two right answers; the same
  estimate with that deadline (code_deadline_ns) is code_rate_log10.
- Checks over every conversion of both transients: dp_dn_both_low (conversions where DP and DN
  were both below half VDD at once), code_wrong (capture edges where CODE, each pin read at half
  VDD, is neither 4 nor 5), code_unsettled (capture edges where a CODE pin is at no full level),
  and for transient 2's probes and steps therm_unsettled_cut (capture edges where THERM4 is at
  no full level), latest_flip_ns (the latest finite THERM4 flip) and
  return_latest_ns (the latest of those whose THERM4 ends low: back after an excursion).
- The comparator's output stage (design review F1: DP and DN never both asserted): o_balance_v,
  the latch's metastable level (the least value of the higher of O1 and O2 from each conversion's
  clock edge to its precharge, over transient 1, whose last probes lie within 0.125 mV of the
  threshold); ob_both_max_v, the highest level that O1B and O2B reached together, and
  dp_dn_upper_min_v, the lowest the higher of DP and DN went, over both transients.
"""
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError  # noqa: E402
from meas import metastable as ms  # noqa: E402
from meas.ramp import read_waves  # noqa: E402
from meas.timing import crossing, resolve  # noqa: E402

T0_NS, PERIOD_NS = 1.0, 5.0      # the deck's clock PWL
COLUMNS = ("ckp", "cki", "therm4", "dp", "dn", "code0", "code1", "code2", "o1", "o2", "o1b", "o2b")
FIT_MIN_UV = 3.0        # the deck's boundary is known to 1 uV (13 probes over 8.2 mV)
FIT_MAX_UV = 100.0
WINDOW_AFTER_NS = 0.3   # a flip is followed this far past the capture edge (the next decision
                        # comes no earlier than 0.5 ns after it, at fast)
ALLOWED_CODES = (4, 5)  # CODE either side of cmp_p50's transition (THERM0..3 = 1, THERM5, 6 = 0)
COMPARATORS = 7
FULL_SCALE_V = 0.4

_NUM = r"(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
_TIMED = re.compile(rf"^timed (\d+) {_NUM} {_NUM}\s*$", re.M)
_CUT = re.compile(rf"^cut (\d+) {_NUM} {_NUM}\s*$", re.M)
_STEP = re.compile(rf"^step (\d+) {_NUM}\s*$", re.M)
_BOUNDARY = re.compile(rf"^boundary {_NUM}\s*$", re.M)


def parse_log(text):
    """The deck's lines: {'timed': [(n, sgn, od_mv)], 'cut': [(n, duv, q)], 'step': [(n, d_uv)],
    'boundary_uv': float}; a missing kind, a boundary printed other than once, a conversion index
    used twice or a timed line with another sign than +-1 raises."""
    if not isinstance(text, str):
        raise MeasError("the log must be a string")
    timed = [(int(n), float(s), float(od)) for n, s, od in _TIMED.findall(text)]
    cut = [(int(n), float(d), float(q)) for n, d, q in _CUT.findall(text)]
    step = [(int(n), float(d)) for n, d in _STEP.findall(text)]
    bnd = [float(b) for b in _BOUNDARY.findall(text)]
    for name, rows in (("timed", timed), ("cut", cut), ("step", step)):
        if not rows:
            raise MeasError(f"no '{name}' lines in the deck's output")
    if len(bnd) != 1:
        raise MeasError(f"the boundary is printed {len(bnd)} times, expected once")
    if any(s not in (1.0, -1.0) for _, s, _ in timed):
        raise MeasError("a timed line's sign is not 1 or -1")
    if any(od <= 0 for _, _, od in timed):
        raise MeasError("a timed line's overdrive is not positive")
    later = [r[0] for r in cut + step]
    for name, ns in (("timed", [r[0] for r in timed]), ("cut and step", later)):
        if len(set(ns)) != len(ns):
            raise MeasError(f"a {name} conversion is printed twice")
    return {"timed": timed, "cut": cut, "step": step, "boundary_uv": bnd[0]}


def edge_s(n):
    return (T0_NS + PERIOD_NS * n) * 1e-9


def _after(t, v, level, direction, after):
    return crossing(t, v, level, direction, after)


def comparator_fit(t, w, vdd, timed):
    """tau_comp from the timed conversions; and the mean precharge instant (CKI falling 50 %)."""
    ck, cki, q = w[:, 0], w[:, 1], w[:, 2]
    d, tt, g, pre = [], [], [], []
    for n, sgn, od in timed:
        e0 = edge_s(n) - 0.1e-9
        ns = resolve(t, ck, q, vdd, e0, "rise" if sgn > 0 else "fall")
        d.append(od * 1e-3)
        tt.append(ns * 1e-9)
        g.append("rise" if sgn > 0 else "fall")
        t_clk = _after(t, ck, 0.5 * vdd, "rise", e0)
        pre.append(_after(t, cki, 0.5 * vdd, "fall", t_clk) - t_clk)
    return ms.time_constant(d, tt, g), float(np.mean(pre)), dict(zip([r[0] for r in timed], tt))


def encoder_lag(t, w, vdd, timed):
    """The latest time, over the timed conversions of transient 1, from THERM4 reaching its full
    level to the last CODE pin reaching the full level it then holds (the encoder's delay from
    cmp_p50's THERM to CODE, glitches included), s."""
    ck, q, codes = w[:, 0], w[:, 2], w[:, 5:8]
    lags = []
    for n, _, _ in timed:
        t_clk = _after(t, ck, 0.5 * vdd, "rise", edge_s(n) - 0.1e-9)
        t_next = _after(t, ck, 0.5 * vdd, "rise", t_clk + 1e-9)
        f_q = ms.flip_time(t, q, vdd, t_clk, t_next)
        f_c = [ms.flip_time(t, codes[:, j], vdd, t_clk, t_next) for j in range(3)]
        if f_q is None or not math.isfinite(f_q) or any(f == math.inf for f in f_c):
            raise MeasError(f"conversion {n}: THERM4 or a CODE pin did not settle in its timed "
                            "conversion")
        lags.append(max(f for f in f_c + [f_q] if f is not None) - f_q)
    return max(lags)


def latch_points(t, w, vdd, log):
    """[(n, d_uv, flip_s, short_at_capture)] of transient 2's probes and steps whose THERM4 ends
    high (flip side), all conversions' flip times, the mean cut instant and the mean period."""
    ck, cki, q = w[:, 0], w[:, 1], w[:, 2]
    b = log["boundary_uv"]
    rows = [(n, duv) for n, duv, _ in log["cut"]] + [(n, b + d) for n, d in log["step"]]
    pts, flips, cut, periods, short, back = [], [], [], [], 0, []
    for n, duv in sorted(rows):
        e0 = edge_s(n) - 0.1e-9
        t_clk = _after(t, ck, 0.5 * vdd, "rise", e0)
        t_next = _after(t, ck, 0.5 * vdd, "rise", t_clk + 1e-9)
        cut.append(_after(t, cki, 0.5 * vdd, "fall", t_clk) - t_clk)
        periods.append(t_next - t_clk)
        f = ms.flip_time(t, q, vdd, t_clk, t_next + WINDOW_AFTER_NS * 1e-9)
        at_cap = ms.level(float(np.interp(t_next, t, q)), vdd)
        short += at_cap is None
        flips.append(f)
        final_high = float(np.interp(t_next + WINDOW_AFTER_NS * 1e-9, t, q)) > 0.5 * vdd
        if not final_high and f is not None:
            back.append(f)
        if final_high and f is not None:
            dist = duv - b
            if dist <= 0:
                raise MeasError(f"conversion {n}: THERM4 flipped {dist:.4g} uV from the boundary, "
                                "on its wrong side")
            pts.append((n, dist, f))
    return pts, flips, float(np.mean(cut)), float(np.mean(periods)), short, back


def checks(t, w, vdd, first, last):
    """(conversions with DP and DN both below half VDD, capture edges with CODE outside
    ALLOWED_CODES, capture edges with a CODE pin at no full level) over conversions first..last."""
    ck, dp, dn = w[:, 0], w[:, 3], w[:, 4]
    codes = w[:, 5:8]
    both = wrong = mid = 0
    for n in range(first, last + 1):
        e0 = edge_s(n) - 0.1e-9
        t_clk = _after(t, ck, 0.5 * vdd, "rise", e0)
        t_next = _after(t, ck, 0.5 * vdd, "rise", t_clk + 1e-9)
        m = (t >= t_clk) & (t <= t_next)
        both += ms.both_low(t[m], dp[m], dn[m], 0.5 * vdd)
        vals = [float(np.interp(t_next, t, codes[:, j])) for j in range(3)]
        code = sum((v > 0.5 * vdd) << j for j, v in enumerate(vals))
        wrong += code not in ALLOWED_CODES
        mid += any(ms.level(v, vdd) is None for v in vals)
    return both, wrong, mid


def output_stage(t1, w1, t2, w2, vdd, last1):
    """(o_balance_v, ob_both_max_v, dp_dn_upper_min_v): see the module text."""
    ck, cki = w1[:, 0], w1[:, 1]
    o1, o2 = w1[:, 8], w1[:, 9]
    meta = []
    for n in range(0, last1 + 1):
        t_clk = _after(t1, ck, 0.5 * vdd, "rise", edge_s(n) - 0.1e-9)
        t_pre = _after(t1, cki, 0.5 * vdd, "fall", t_clk)
        m = (t1 >= t_clk) & (t1 <= t_pre)
        meta.append(ms.lowest_upper(t1[m], o1[m], o2[m]))
    ob = max(ms.highest_lower(t, w[:, 10], w[:, 11]) for t, w in ((t1, w1), (t2, w2)))
    dd = min(ms.lowest_upper(t, w[:, 3], w[:, 4]) for t, w in ((t1, w1), (t2, w2)))
    return min(meta), ob, dd


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise MeasError(f"not run by signoff: {key} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except FileNotFoundError:
        raise MeasError(f"no run.log in {folder}") from None
    log = parse_log(text)
    t1, w1 = read_waves(folder / "unfinished_normal.txt", len(COLUMNS))
    t2, w2 = read_waves(folder / "unfinished_cut.txt", len(COLUMNS))

    comp, t_pre, _ = comparator_fit(t1, w1, vdd, log["timed"])
    pts, flips, t_cut, period, short, back = latch_points(t2, w2, vdd, log)
    fit_pts = [(d, f) for _, d, f in pts if FIT_MIN_UV <= d <= FIT_MAX_UV and math.isfinite(f)]
    if len(fit_pts) < 3:
        raise MeasError(f"{len(fit_pts)} flip times between {FIT_MIN_UV} and {FIT_MAX_UV} uV from "
                        "the boundary; the latch's time constant needs 3")
    latch = ms.time_constant([d * 1e-6 for d, _ in fit_pts], [f for _, f in fit_pts])
    a_latch = latch.intercepts["all"]
    rate = ms.unfinished_rate(latch.tau_s, a_latch, comp.tau_s, t_cut, t_pre, period,
                              COMPARATORS, FULL_SCALE_V)
    lag = encoder_lag(t1, w1, vdd, log["timed"])
    code_rate = ms.unfinished_rate(latch.tau_s, a_latch, comp.tau_s, t_cut, t_pre, period - lag,
                                   COMPARATORS, FULL_SCALE_V)

    n1 = max(r[0] for r in log["timed"])
    n2 = max(r[0] for r in log["cut"] + log["step"])
    both1, wrong1, mid1 = checks(t1, w1, vdd, 0, n1)
    both2, wrong2, mid2 = checks(t2, w2, vdd, 0, n2)
    finite = [f for f in flips if f is not None and math.isfinite(f)]
    o_meta, ob_both, dd_upper = output_stage(t1, w1, t2, w2, vdd, n1)

    for n, d, f in pts:
        print(f"# flip: conversion {n}, {d:.3f} uV above the boundary, THERM4 full at "
              f"{f * 1e9:.4f} ns")
    print(f"tau_comp_ps = {comp.tau_s * 1e12:.2f}")
    print(f"tau_comp_rms_ps = {comp.rms_s * 1e12:.2f}")
    print(f"tau_latch_ps = {latch.tau_s * 1e12:.2f}")
    print(f"tau_latch_rms_ps = {latch.rms_s * 1e12:.2f}")
    print(f"latch_fit_points = {latch.points}")
    print(f"precharge_normal_ns = {t_pre * 1e9:.4f}")
    print(f"precharge_cut_ns = {t_cut * 1e9:.4f}")
    print(f"capture_ns = {period * 1e9:.4f}")
    print(f"latest_flip_ns = {max(finite) * 1e9:.4f}")
    print(f"therm_unsettled_cut = {short}")
    finite_back = [f for f in back if math.isfinite(f)]
    print(f"return_latest_ns = {max(finite_back) * 1e9 if finite_back else 0.0:.4f}")
    print(f"window_cut_uv = {rate.window_cut_v * 1e6:.4g}")
    print(f"window_normal_log10_v = {rate.log10_window_v:.3f}")
    print(f"unfinished_rate_log10 = {rate.log10:.3f}")
    print(f"encoder_lag_ns = {lag * 1e9:.4f}")
    print(f"code_deadline_ns = {(period - lag) * 1e9:.4f}")
    print(f"code_rate_log10 = {code_rate.log10:.3f}")
    print(f"dp_dn_both_low = {both1 + both2}")
    print(f"code_wrong = {wrong1 + wrong2}")
    print(f"code_unsettled = {mid1 + mid2}")
    print(f"o_balance_v = {o_meta:.4f}")
    print(f"ob_both_max_v = {ob_both:.4f}")
    print(f"dp_dn_upper_min_v = {dd_upper:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasError as exc:
        print(f"unfinished post failed: {exc}", file=sys.stderr)
        sys.exit(1)
