"""A decision cut short: regeneration time constants, flip times, and the rate of a THERM bit
short of a full level at the capture edge.

A regenerative stage left a distance d from its balance (d in V, referred to the input) resolves
at

    t(d) = a - tau ln(d)                                       (1)

the comparator's decision time against its overdrive, and the SR latch's flip time against the
input's distance to the boundary where THERM flips, when the precharge has cut the decision short.
`time_constant` fits tau and a to (d, t) points by least squares, with one intercept per group
(a direction) and one common tau.

The rate (`unfinished_rate`). In the bench the clock's high phase is cut short: the precharge
starts at t_cut, and THERM is short of a full level at the capture edge t_cap for inputs within
d_cut = exp((a - t_cap) / tau_latch) of the boundary, by (1) fitted to the latch's flip times. In
normal operation the precharge starts later, at t_pre: the comparator regenerates for
t_pre - t_cut longer, which multiplies the imbalance it hands the latch by
exp((t_pre - t_cut) / tau_comp), and the latch has that much less time before the capture edge,
which divides its gain by exp((t_pre - t_cut) / tau_latch). So in normal operation

    d_n = d_cut * exp((t_pre - t_cut) * (1 / tau_latch - 1 / tau_comp))        (2)

and, with the input spread evenly over the full scale FS, each of N comparators lands within d_n
of its boundary, on either side, with probability 2 d_n / FS a conversion:

    rate = 2 N d_n / FS                                                   (3)

Times are from the same rising CLK edge (its 50 % crossing). Every function raises MeasError on a
missing, empty or garbled input.
"""

import math
from typing import NamedTuple

import numpy as np

from meas import MeasError, positive, real

FULL_HIGH = 0.9     # a THERM or CODE pin is at its full high level at or above 0.9 vdd ...
FULL_LOW = 0.1      # ... and at its full low level at or below 0.1 vdd


class Fit(NamedTuple):
    tau_s: float            # the common time constant, s
    intercepts: dict        # group -> a (s), the time at d = 1 V by (1)
    points: int
    rms_s: float            # rms of the residuals, s


class Rate(NamedTuple):
    per_conversion: float   # rate (3), 0.0 when it underflows a float
    log10: float            # log10 of the rate, finite even where the rate underflows
    window_cut_v: float     # d_cut, the latch's window at the capture edge with the cut clock
    log10_window_v: float   # log10 d_n, the window in normal operation


def time_constant(distances_v, times_s, groups=None):
    """Least squares of t = a_g - tau ln(d) over the points, one intercept a_g per group label (all
    in one group when groups is None) and one common tau > 0. Each group needs two points and its
    distances must span at least a factor e; a fitted tau that is not positive (times that fall as
    the distance shrinks: a swapped sign or a garbled record) raises."""
    try:
        d = np.asarray(distances_v, dtype=float)
        t = np.asarray(times_s, dtype=float)
    except (TypeError, ValueError):
        raise MeasError("distances and times must be numbers") from None
    if d.ndim != 1 or t.ndim != 1 or d.size != t.size:
        raise MeasError(f"distances and times must be equal-length lists, got {d.shape} and {t.shape}")
    if d.size < 3:
        raise MeasError(f"a time constant needs at least 3 points, got {d.size}")
    if not (np.isfinite(d).all() and np.isfinite(t).all()):
        raise MeasError("a distance or a time is not finite")
    if (d <= 0).any():
        raise MeasError("every distance must be positive")
    g = ["all"] * d.size if groups is None else list(groups)
    if len(g) != d.size:
        raise MeasError(f"{len(g)} group labels for {d.size} points")
    names = sorted(set(g), key=str)
    x = np.log(d)
    cols = []
    for name in names:
        sel = np.array([gi == name for gi in g])
        if sel.sum() < 2:
            raise MeasError(f"group {name!r} has {int(sel.sum())} point; it needs 2")
        if x[sel].max() - x[sel].min() < 1.0:
            raise MeasError(f"group {name!r}: the distances span less than a factor e")
        cols.append(sel.astype(float))
    a_mat = np.column_stack(cols + [-x])
    sol, *_ = np.linalg.lstsq(a_mat, t, rcond=None)
    tau = float(sol[-1])
    if not tau > 0.0:
        raise MeasError(f"fitted time constant {tau:.4g} s is not positive: the times do not grow "
                        "as the distance shrinks")
    resid = t - a_mat @ sol
    return Fit(tau, {n: float(a) for n, a in zip(names, sol[:-1])}, int(d.size),
               float(np.sqrt(np.mean(resid ** 2))))


def unfinished_rate(tau_latch_s, a_latch_s, tau_comp_s, t_cut_s, t_pre_s, t_cap_s,
                    comparators=7, full_scale_v=0.4):
    """The rate per conversion of a THERM bit short of a full level at the capture edge, by (2)
    and (3): tau_latch_s and a_latch_s from the latch's flip times with the cut clock (precharge
    at t_cut_s), tau_comp_s from the comparator's decision times; t_pre_s the precharge in normal
    operation, t_cap_s the capture edge, all from the same rising CLK edge."""
    tl = positive(tau_latch_s, "tau_latch")
    a = real(a_latch_s, "a_latch")
    tc = positive(tau_comp_s, "tau_comp")
    t_cut = positive(t_cut_s, "t_cut")
    t_pre = positive(t_pre_s, "t_pre")
    t_cap = positive(t_cap_s, "t_cap")
    n = comparators
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise MeasError(f"comparators must be a positive integer, got {n!r}")
    fs = positive(full_scale_v, "full_scale")
    if not t_cut < t_pre < t_cap:
        raise MeasError(f"the instants must follow t_cut < t_pre < t_cap, got {t_cut:.4g}, "
                        f"{t_pre:.4g}, {t_cap:.4g} s")
    ln_cut = (a - t_cap) / tl
    ln_n = ln_cut + (t_pre - t_cut) * (1.0 / tl - 1.0 / tc)
    ln_rate = math.log(2.0 * n / fs) + ln_n
    per = math.exp(ln_rate) if ln_rate > -745.0 else 0.0
    return Rate(per, ln_rate / math.log(10.0), math.exp(max(ln_cut, -745.0)),
                ln_n / math.log(10.0))


def _wave(t, v, what):
    try:
        ta = np.asarray(t, dtype=float)
        va = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise MeasError(f"t and {what} must be arrays of numbers") from None
    if ta.ndim != 1 or va.shape != ta.shape or ta.size < 2:
        raise MeasError(f"t and {what} must be equal one-dimensional arrays of 2 points or more")
    if not (np.isfinite(ta).all() and np.isfinite(va).all()):
        raise MeasError(f"t or {what} holds a non-finite number")
    if (np.diff(ta) < 0).any():
        raise MeasError("t must not decrease")
    return ta, va


def level(value, vdd):
    """1 at a full high level, 0 at a full low level, None between."""
    x = real(value, "value")
    v = positive(vdd, "vdd")
    if x >= FULL_HIGH * v:
        return 1
    if x <= FULL_LOW * v:
        return 0
    return None


def flip_time(t, v, vdd, start, end):
    """When v last reached the full level it holds at `end`, in s after `start`: None when v held
    that level all through [start, end] (no flip), math.inf when v at `end` is at no full level
    (still unsettled)."""
    ta, va = _wave(t, v, "v")
    s0, s1 = real(start, "start"), real(end, "end")
    if not (ta[0] <= s0 < s1 <= ta[-1]):
        raise MeasError(f"the window {s0:.6g} .. {s1:.6g} s lies outside the record "
                        f"{ta[0]:.6g} .. {ta[-1]:.6g} s")
    vd = positive(vdd, "vdd")
    final = level(float(np.interp(s1, ta, va)), vd)
    if final is None:
        return math.inf
    m = (ta > s0) & (ta < s1)
    tw = np.concatenate(([s0], ta[m], [s1]))
    vw = np.concatenate(([np.interp(s0, ta, va)], va[m], [np.interp(s1, ta, va)]))
    lev = FULL_HIGH * vd if final == 1 else FULL_LOW * vd
    outside = vw < lev if final == 1 else vw > lev
    if not outside.any():
        return None
    i = int(np.nonzero(outside)[0][-1])          # the last point outside; i + 1 is inside
    frac = (lev - vw[i]) / (vw[i + 1] - vw[i])
    return float(tw[i] + frac * (tw[i + 1] - tw[i]) - s0)


def both_low(t, a, b, threshold):
    """True when a and b are both below `threshold` at some point of the record (DP and DN both
    asserted)."""
    _, aa = _wave(t, a, "a")
    _, ba = _wave(t, b, "b")
    lev = real(threshold, "threshold")
    return bool((np.maximum(aa, ba) < lev).any())


def lowest_upper(t, a, b):
    """The least value of the higher of a and b over the record: how low two complementary nodes
    went together (DP and DN; a latch's outputs, which near balance sit together at its metastable
    level before they split)."""
    _, aa = _wave(t, a, "a")
    _, ba = _wave(t, b, "b")
    return float(np.maximum(aa, ba).min())


def highest_lower(t, a, b):
    """The greatest value of the lower of a and b over the record: how high two nodes rose together
    (the first buffers' outputs O1B and O2B, which must not both reach the second's switching
    point)."""
    _, aa = _wave(t, a, "a")
    _, ba = _wave(t, b, "b")
    return float(np.minimum(aa, ba).max())


__all__ = ["Fit", "Rate", "time_constant", "unfinished_rate", "level", "flip_time", "both_low",
           "lowest_upper", "highest_lower", "FULL_HIGH", "FULL_LOW"]
