"""meas.timing: crossings and the resolve time (finding R4)."""

import numpy as np
import pytest

from meas import MeasError, NoCrossing
from meas.timing import crossing, resolve, slower

PS = 1e-12
NS = 1e-9


def pwl(points, step=10 * PS, t_end=None):
    """Sample a piecewise-linear waveform [(t, v), ...] on a 10 ps grid (off the corners)."""
    t_end = t_end if t_end is not None else points[-1][0]
    t = np.arange(0.0, t_end + step / 2, step) + 3.7 * PS    # grid not aligned with the corners
    tp, vp = zip(*points)
    return t, np.interp(t, tp, vp)


def test_linear_ramp_crossings_to_1ps():
    t = np.linspace(0.0, 10 * NS, 101)            # 100 ps samples
    v = 1.2 * t / (10 * NS)                       # 0 to 1.2 V over 10 ns
    assert crossing(t, v, 0.6, "rise", 0.0) == pytest.approx(5.0 * NS, abs=1 * PS)
    assert crossing(t, v, 0.5, "rise", 0.0) == pytest.approx(10 * NS * 0.5 / 1.2, abs=1 * PS)
    assert crossing(t, v, 1.08, "rise", -1.0) == pytest.approx(9.0 * NS, abs=1 * PS)
    fall = 1.2 - v
    assert crossing(t, fall, 0.3, "fall", 0.0) == pytest.approx(7.5 * NS, abs=1 * PS)


def test_rise_and_fall_not_confused():
    # triangle twice: up over 0..2 ns, down over 2..4 ns, up 4..6, down 6..8
    t, v = pwl([(0, 0), (2 * NS, 1.2), (4 * NS, 0), (6 * NS, 1.2), (8 * NS, 0)])
    assert crossing(t, v, 0.3, "rise", 0.0) == pytest.approx(0.5 * NS, abs=1 * PS)
    assert crossing(t, v, 0.3, "fall", 0.0) == pytest.approx(3.5 * NS, abs=1 * PS)
    assert crossing(t, v, 0.9, "fall", 0.0) == pytest.approx(2.5 * NS, abs=1 * PS)
    # `after` selects the next one of the same direction
    assert crossing(t, v, 0.3, "rise", 0.5 * NS) == pytest.approx(4.5 * NS, abs=1 * PS)
    assert crossing(t, v, 0.3, "fall", 3.6 * NS) == pytest.approx(7.5 * NS, abs=1 * PS)
    with pytest.raises(NoCrossing):
        crossing(t, v, 0.3, "rise", 4.6 * NS)


def test_never_crosses_raises():
    t = np.linspace(0.0, 5 * NS, 51)
    with pytest.raises(NoCrossing):
        crossing(t, np.full(t.size, 0.5), 0.6, "rise", 0.0)
    with pytest.raises(NoCrossing):
        crossing(t, np.full(t.size, 1.2), 0.6, "rise", 0.0)   # high from the start: no rising edge
    with pytest.raises(NoCrossing):
        crossing(t, np.full(t.size, 1.2), 0.6, "fall", 0.0)


@pytest.mark.parametrize("args", [
    ([0, 1], [0, 1, 2], 0.5, "rise", 0),
    ([0], [0], 0.5, "rise", 0),
    ([0, 1], [0, 1], 0.5, "up", 0),
    ([0, 1], [0, float("nan")], 0.5, "rise", 0),
    ([1, 0], [0, 1], 0.5, "rise", 0),
    ([0, 1], [0, 1], None, "rise", 0),
    ("ab", [0, 1], 0.5, "rise", 0),
])
def test_crossing_garbled_raises(args):
    with pytest.raises(MeasError):
        crossing(*args)


def clock(vdd, edges_ns, high_ns=2.5, tr=80 * PS):
    pts = [(0.0, 0.0)]
    for e in edges_ns:
        pts += [(e * NS, 0.0), (e * NS + tr, vdd), ((e + high_ns) * NS, vdd),
                ((e + high_ns) * NS + tr, 0.0)]
    return pts


# CLK rises at 1 ns and 6 ns with 80 ps edges: its 50 % crossings at 1.04 ns and 6.04 ns
EDGES = [1.0, 6.0]


def test_resolve_rising_output():
    vdd = 1.08
    t, clk = pwl(clock(vdd, EDGES), t_end=10 * NS)
    # out moves 0 -> vdd from 1.3 ns to 1.5 ns: 90 % at 1.48 ns
    _, out = pwl([(0, 0), (1.3 * NS, 0), (1.5 * NS, vdd), (10 * NS, vdd)], t_end=10 * NS)
    assert resolve(t, clk, out, vdd, 0.0, "rise") == pytest.approx(0.44, abs=0.001)


def test_resolve_falling_output():
    vdd = 1.08
    t, clk = pwl(clock(vdd, EDGES), t_end=10 * NS)
    # out moves vdd -> 0 from 1.3 ns to 1.5 ns: 10 % at 1.48 ns (90 % would read 1.32 ns)
    _, out = pwl([(0, vdd), (1.3 * NS, vdd), (1.5 * NS, 0), (10 * NS, 0)], t_end=10 * NS)
    assert resolve(t, clk, out, vdd, 0.0, "fall") == pytest.approx(0.44, abs=0.001)


def test_resolve_uses_the_edge_after_t_edge_after():
    vdd = 1.2
    t, clk = pwl(clock(vdd, EDGES), t_end=10 * NS)
    # low until 6.5 ns, up by 6.9 ns: 90 % at 6.86 ns, 0.82 ns after the edge at 6.04 ns
    _, out = pwl([(0, 0), (6.5 * NS, 0), (6.9 * NS, vdd), (10 * NS, vdd)], t_end=10 * NS)
    assert resolve(t, clk, out, vdd, 2.0 * NS, "rise") == pytest.approx(0.82, abs=0.001)


def test_resolve_output_already_holding_raises_R4():
    vdd = 1.08
    t, clk = pwl(clock(vdd, EDGES), t_end=10 * NS)
    out = np.full(t.size, vdd)       # the latch already holds a 1: no crossing in this conversion
    with pytest.raises(NoCrossing):
        resolve(t, clk, out, vdd, 0.0, "rise")
    with pytest.raises(NoCrossing):
        resolve(t, clk, np.zeros(t.size), vdd, 0.0, "fall")


def test_resolve_output_that_never_crosses_raises_R4():
    vdd = 1.08
    t, clk = pwl(clock(vdd, EDGES), t_end=10 * NS)
    _, out = pwl([(0, 0), (1.3 * NS, 0), (1.5 * NS, 0.8 * vdd), (10 * NS, 0.8 * vdd)], t_end=10 * NS)
    with pytest.raises(NoCrossing):
        resolve(t, clk, out, vdd, 0.0, "rise")


def test_resolve_crossing_only_in_the_next_conversion_raises_R4():
    vdd = 1.08
    t, clk = pwl(clock(vdd, EDGES), t_end=10 * NS)
    _, out = pwl([(0, 0), (6.3 * NS, 0), (6.5 * NS, vdd), (10 * NS, vdd)], t_end=10 * NS)
    with pytest.raises(NoCrossing, match="next"):
        resolve(t, clk, out, vdd, 0.0, "rise")


def test_resolve_without_a_clock_edge_raises():
    vdd = 1.08
    t = np.linspace(0, 10 * NS, 1001)
    with pytest.raises(NoCrossing):
        resolve(t, np.zeros(t.size), np.zeros(t.size), vdd, 0.0, "rise")
    with pytest.raises(MeasError):
        resolve(t, np.zeros(t.size), np.zeros(t.size), 0.0, 0.0, "rise")
    with pytest.raises(MeasError):
        resolve(t, np.zeros(t.size), np.zeros(t.size), vdd, 0.0, "down")


def test_slower_picks_the_max_in_both_orders():
    assert slower(1.62, 1.31) == pytest.approx(1.62)
    assert slower(1.31, 1.62) == pytest.approx(1.62)
    with pytest.raises(MeasError):
        slower(float("nan"), 1.0)
    with pytest.raises(MeasError):
        slower(1.0, None)
