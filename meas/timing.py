"""Crossing times from a waveform (numpy arrays t in s, v in V), the comparator's resolve time, and
the output timing at the macro's pins.

`resolve` times one conversion: from the CLK pin's rising 50 % crossing to the output crossing 90 %
of vdd (rising) or 10 % (falling). The output must move in that conversion (finding R4): one that
already sits past its level at the clock edge, or crosses only after the next rising clock edge,
gives no figure but NoCrossing.

Output timing at the pins, over a record of many conversions (a wrdata table of the CLK pin and N
output pins on the same time points, read by meas.ramp.read_waves). A conversion runs from one
rising 50 % crossing of CLK to the next; the time after the last rising edge is not a whole
conversion and is not timed, so a record must end after the closing edge of its last conversion.
A pin's full levels are 90 % of vdd (high) and 10 % (low).
- settle_after_edge: the latest time, from a conversion's rising edge, at which a pin reaches the
  full level it holds at the next rising edge (the data's arrival; setup margin = period - it). A
  pin between 10 % and 90 % at the next rising edge has not settled: NotSettled, no figure.
- earliest_change_after_edge: the earliest time, from a conversion's rising edge, at which a pin
  leaves the full level it held at that edge (the data's earliest change; a consumer's hold).
"""

from typing import NamedTuple

import numpy as np

from meas import MeasError, NoCrossing, NotSettled, positive, real

FULL_HIGH = 0.9     # a pin is high at or above 0.9 vdd ...
FULL_LOW = 0.1      # ... and low at or below 0.1 vdd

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


def resolve(t, clk, out, vdd, t_edge_after, direction, fraction=None):
    """ns from the CLK pin's first rising 50 % crossing after t_edge_after to out crossing 90 % of
    vdd ('rise') or 10 % ('fall') in the same conversion; with `fraction`, to out crossing that
    fraction of vdd in either direction (0.5: the decision delay that the model takes)."""
    v = positive(vdd, "vdd")
    _direction(direction)
    ta, clka = _wave(t, clk, "clk")
    _, outa = _wave(t, out, "out")
    t_clk = crossing(ta, clka, 0.5 * v, "rise", t_edge_after)
    if fraction is None:
        level = 0.9 * v if direction == "rise" else 0.1 * v
    else:
        f = real(fraction, "fraction")
        if not 0.0 < f < 1.0:
            raise MeasError(f"fraction must lie between 0 and 1, got {f}")
        level = f * v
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


class PinTime(NamedTuple):
    """A pin's time from a rising CLK edge, with where it was found."""
    ns: float           # from the rising edge (50 % of CLK) to the pin's crossing, ns
    pin: object         # the pin's name when names are given, else its column index
    conversion: int     # 0 is the conversion opened by the first rising edge timed
    edge_ns: float      # that rising edge's time, ns


def rising_edges(t, clk, vdd):
    """Times (s) of every rising 50 % crossing of the CLK waveform, interpolated."""
    v = positive(vdd, "vdd")
    ta, clka = _wave(t, clk, "clk")
    a, b = clka[:-1], clka[1:]
    seg = np.nonzero((a < 0.5 * v) & (b >= 0.5 * v))[0]
    return ta[seg] + (0.5 * v - clka[seg]) * (ta[seg + 1] - ta[seg]) / (clka[seg + 1] - clka[seg])


def _pins(ta, pins, names):
    """The pins as a (points x N) float array on the time points ta, and their labels."""
    try:
        arr = np.asarray(pins, dtype=float)
    except (TypeError, ValueError):
        raise MeasError("the pins' waveforms must be an array of numbers (points x pins)") from None
    if arr.ndim == 1:
        arr = arr[:, None]
    if arr.ndim != 2 or arr.shape[1] == 0:
        raise MeasError(f"the pins' waveforms must be points x pins, got shape {arr.shape}")
    if arr.shape[0] != ta.size:
        raise MeasError(f"t has {ta.size} points, the pins' waveforms have {arr.shape[0]}")
    if not np.isfinite(arr).all():
        raise MeasError("a pin's waveform holds a non-finite number")
    if names is None:
        labels = list(range(arr.shape[1]))
    else:
        if isinstance(names, str):
            raise MeasError("names must be a list of pin names, got a string")
        labels = list(names)
        if len(labels) != arr.shape[1]:
            raise MeasError(f"{len(labels)} names given for {arr.shape[1]} pins")
    return arr, labels


def _conversions(ta, clka, vdd, after):
    """[(j, start_s, end_s)] between consecutive rising CLK edges later than `after` (s)."""
    edges = rising_edges(ta, clka, vdd)
    if after is not None:
        edges = edges[edges > real(after, "after")]
    if edges.size < 2:
        raise NoCrossing(
            f"{edges.size} rising CLK edge(s) in the record{'' if after is None else ' after the start given'}: "
            "a conversion runs from one rising edge to the next, so none is whole")
    return [(j, float(edges[j]), float(edges[j + 1])) for j in range(edges.size - 1)]


def _window(ta, va, start, end):
    """The waveform over [start, end]: its samples strictly inside, and both ends interpolated."""
    i0 = np.searchsorted(ta, start, side="right")
    i1 = np.searchsorted(ta, end, side="left")
    tw = np.concatenate(([start], ta[i0:i1], [end]))
    vw = np.concatenate(([np.interp(start, ta, va)], va[i0:i1], [np.interp(end, ta, va)]))
    return tw, vw


def _cross(tw, vw, m, level):
    """The time at which the segment m .. m + 1 of the window reaches `level`."""
    dv = vw[m + 1] - vw[m]
    return tw[m + 1] if dv == 0.0 else tw[m] + (level - vw[m]) * (tw[m + 1] - tw[m]) / dv


def _label(label):
    return f"pin {label}" if isinstance(label, int) else label


def _table(t, clk, pins, vdd, names, after):
    v = positive(vdd, "vdd")
    ta, clka = _wave(t, clk, "clk")
    arr, labels = _pins(ta, pins, names)
    return v, ta, arr, labels, _conversions(ta, clka, v, after)


def settle_after_edge(t, clk, pins, vdd, names=None, after=None):
    """The latest settling of any pin in any conversion -> PinTime (ns from the rising edge).

    t: time points (s); clk: the CLK pin's waveform; pins: the output pins' waveforms, points x N
    (or one pin's row), all on the time points t; vdd: supply (V); names: the N pins' names (else
    they are numbered); after: time (s), only conversions opened by a rising edge after it.

    In each conversion a pin holds, at the next rising edge, high (>= 0.9 vdd) or low (<= 0.1 vdd);
    its settling is its last crossing into that level (rising through 0.9 vdd, or falling through
    0.1 vdd) after this conversion's edge. A pin that holds its level throughout does not change and
    is not timed. A pin between the two levels at the next rising edge raises NotSettled; a record in
    which no pin changes, or with fewer than two rising edges, raises NoCrossing.
    """
    v, ta, arr, labels, convs = _table(t, clk, pins, vdd, names, after)
    hi, lo = FULL_HIGH * v, FULL_LOW * v
    best = None
    for j, start, end in convs:
        for p, label in enumerate(labels):
            tw, vw = _window(ta, arr[:, p], start, end)
            if vw[-1] >= hi:
                level, away = hi, np.nonzero(vw < hi)[0]
            elif vw[-1] <= lo:
                level, away = lo, np.nonzero(vw > lo)[0]
            else:
                raise NotSettled(
                    f"{_label(label)} is at {vw[-1]:.4g} V at the rising edge at {end * 1e9:.4f} ns, "
                    f"between 10 % and 90 % of vdd {v:.4g} V: it has not settled in conversion {j} "
                    f"(opened at {start * 1e9:.4f} ns)")
            if away.size == 0:
                continue                      # at its level all through the conversion
            ns = (_cross(tw, vw, int(away[-1]), level) - start) * 1e9
            if best is None or ns > best.ns:
                best = PinTime(float(ns), label, j, start * 1e9)
    if best is None:
        raise NoCrossing(f"no pin changes in any of the {len(convs)} conversions: no settling to time")
    return best


def earliest_change_after_edge(t, clk, pins, vdd, names=None, after=None):
    """The earliest change of any pin in any conversion -> PinTime (ns from the rising edge).

    Arguments as for settle_after_edge. In each conversion a pin holds, at its rising edge, low
    (<= 0.1 vdd) or high (>= 0.9 vdd); it leaves that level when it rises through 0.1 vdd or falls
    through 0.9 vdd. A pin between the two levels at a rising edge has no old level: NotSettled. A
    record in which no pin leaves its level, or with fewer than two rising edges, raises NoCrossing.
    """
    v, ta, arr, labels, convs = _table(t, clk, pins, vdd, names, after)
    hi, lo = FULL_HIGH * v, FULL_LOW * v
    best = None
    for j, start, end in convs:
        for p, label in enumerate(labels):
            tw, vw = _window(ta, arr[:, p], start, end)
            if vw[0] <= lo:
                level, away = lo, np.nonzero(vw > lo)[0]
            elif vw[0] >= hi:
                level, away = hi, np.nonzero(vw < hi)[0]
            else:
                raise NotSettled(
                    f"{_label(label)} is at {vw[0]:.4g} V at the rising edge at {start * 1e9:.4f} ns, "
                    f"between 10 % and 90 % of vdd {v:.4g} V: it holds no level when conversion {j} "
                    "opens")
            if away.size == 0:
                continue                      # holds its level all through the conversion
            ns = (_cross(tw, vw, int(away[0]) - 1, level) - start) * 1e9
            if best is None or ns < best.ns:
                best = PinTime(float(ns), label, j, start * 1e9)
    if best is None:
        raise NoCrossing(f"no pin leaves its level in any of the {len(convs)} conversions: no change to time")
    return best
