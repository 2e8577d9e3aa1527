"""Crossing times from a waveform (numpy arrays t in s, v in V) and the comparator's resolve time.

`resolve` times one conversion: from the CLK pin's rising 50 % crossing to the output crossing 90 %
of vdd (rising) or 10 % (falling). The output must move in that conversion (finding R4): one that
already sits past its level at the clock edge, or crosses only after the next rising clock edge,
gives no figure but NoCrossing.
"""

import numpy as np

from meas import MeasError, NoCrossing, positive, real

DIRECTIONS = ("rise", "fall")


def _direction(direction):
    if direction not in DIRECTIONS:
        raise MeasError(f"direction must be 'rise' or 'fall', got {direction!r}")
    return direction


def _wave(t, v, what="v"):
    try:
        ta = np.asarray(t, dtype=float)
        va = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise MeasError(f"t and {what} must be arrays of numbers") from None
    if ta.ndim != 1 or va.ndim != 1:
        raise MeasError(f"t and {what} must be one-dimensional")
    if ta.size != va.size:
        raise MeasError(f"t has {ta.size} points, {what} has {va.size}")
    if ta.size < 2:
        raise MeasError(f"a waveform needs at least 2 points, {what} has {ta.size}")
    if not (np.isfinite(ta).all() and np.isfinite(va).all()):
        raise MeasError(f"t or {what} holds a non-finite number")
    if (np.diff(ta) < 0).any():
        raise MeasError("t must not decrease")
    return ta, va


def _value_at(t, v, when):
    """v at time `when` by linear interpolation (t non-decreasing)."""
    return float(np.interp(when, t, v))


def crossing(t, v, level, direction, after):
    """The first time > after at which v crosses `level` going 'rise' or 'fall', interpolated.

    A rising crossing is a segment from below the level to at or above it; a falling one the mirror.
    NoCrossing if there is none after `after`.
    """
    ta, va = _wave(t, v)
    lev = real(level, "level")
    after = real(after, "after")
    _direction(direction)
    a, b = va[:-1], va[1:]
    if direction == "rise":
        seg = np.nonzero((a < lev) & (b >= lev))[0]
    else:
        seg = np.nonzero((a > lev) & (b <= lev))[0]
    for i in seg:
        dt = ta[i + 1] - ta[i]
        tc = ta[i + 1] if dt == 0.0 else ta[i] + (lev - va[i]) * dt / (va[i + 1] - va[i])
        if tc > after:
            return float(tc)
    raise NoCrossing(
        f"the waveform never crosses {lev:.4g} V going {direction} after {after:.6g} s "
        f"(it ends at {ta[-1]:.6g} s)")


def resolve(t, clk, out, vdd, t_edge_after, direction):
    """ns from the CLK pin's first rising 50 % crossing after t_edge_after to out crossing 90 % of
    vdd ('rise') or 10 % ('fall') in the same conversion."""
    v = positive(vdd, "vdd")
    _direction(direction)
    ta, clka = _wave(t, clk, "clk")
    _, outa = _wave(t, out, "out")
    t_clk = crossing(ta, clka, 0.5 * v, "rise", t_edge_after)
    level = 0.9 * v if direction == "rise" else 0.1 * v
    at_edge = _value_at(ta, outa, t_clk)
    if (direction == "rise" and at_edge >= level) or (direction == "fall" and at_edge <= level):
        raise NoCrossing(
            f"out already sits at {at_edge:.4g} V, past its {direction} level {level:.4g} V, at the "
            f"clock edge {t_clk:.6g} s: it does not move in the timed conversion")
    t_out = crossing(ta, outa, level, direction, t_clk)
    try:
        t_next = crossing(ta, clka, 0.5 * v, "rise", t_clk)
    except NoCrossing:
        t_next = None
    if t_next is not None and t_out > t_next:
        raise NoCrossing(
            f"out crosses {level:.4g} V going {direction} only at {t_out:.6g} s, after the next "
            f"rising clock edge at {t_next:.6g} s: not in the timed conversion")
    return (t_out - t_clk) * 1e9


def slower(a, b):
    """The slower of two resolve times (both directions, finding R4)."""
    return max(real(a, "first time"), real(b, "second time"))
