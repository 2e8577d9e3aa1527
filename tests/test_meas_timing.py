"""meas.timing: crossings, the resolve time (finding R4), and output timing at the pins."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasError, NoCrossing, NotSettled
from meas.ramp import read_waves
from meas.timing import (crossing, earliest_change_after_edge, resolve, rising_edges,
                         settle_after_edge, slower)

CASES = Path(__file__).parent / "cases"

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


# ---- output timing at the pins: settle_after_edge, earliest_change_after_edge -------------------

# CLK rises at 1, 6 and 11 ns (80 ps edges): 50 % at 1.04, 6.04 and 11.04 ns, two whole conversions
PIN_EDGES = [1.0, 6.0, 11.0]
T_END = 12 * NS


def pin(points, t_end=T_END):
    return pwl(points, t_end=t_end)[1]


def pin_table(vdd=1.2):
    """A rises in conversion 0, falls in 1; B holds low in 0, rises in 1 (slower).

    A: 0 -> vdd over 2.0 .. 2.5 ns: leaves 10 % at 2.05, reaches 90 % at 2.45 ns;
       vdd -> 0 over 7.0 .. 7.2 ns: leaves 90 % at 7.02, reaches 10 % at 7.18 ns.
    B: 0 -> vdd over 8.0 .. 8.4 ns: leaves 10 % at 8.04, reaches 90 % at 8.36 ns.
    """
    t, clk = pwl(clock(vdd, PIN_EDGES), t_end=T_END)
    a = pin([(0, 0), (2.0 * NS, 0), (2.5 * NS, vdd), (7.0 * NS, vdd), (7.2 * NS, 0), (T_END, 0)])
    b = pin([(0, 0), (8.0 * NS, 0), (8.4 * NS, vdd), (T_END, vdd)])
    return t, clk, np.column_stack([a, b])


def test_rising_edges_at_50_percent():
    t, clk, _ = pin_table()
    assert rising_edges(t, clk, 1.2) * 1e9 == pytest.approx([1.04, 6.04, 11.04], abs=1e-3)


def test_settle_known_answer():
    t, clk, pins = pin_table()
    got = settle_after_edge(t, clk, pins, 1.2, names=["A", "B"])
    # B reaches 90 % at 8.36 ns, 2.32 ns after the edge at 6.04 (A's 1.41 and 1.14 are earlier)
    assert got.ns == pytest.approx(2.32, abs=1e-3)
    assert (got.pin, got.conversion) == ("B", 1)
    assert got.edge_ns == pytest.approx(6.04, abs=1e-3)


def test_earliest_change_known_answer():
    t, clk, pins = pin_table()
    got = earliest_change_after_edge(t, clk, pins, 1.2, names=["A", "B"])
    # A leaves high (90 %) at 7.02 ns, 0.98 ns after 6.04; its rise leaves low at 2.05 (1.01 ns)
    assert got.ns == pytest.approx(0.98, abs=1e-3)
    assert (got.pin, got.conversion) == ("A", 1)


def test_unnamed_pins_are_numbered():
    t, clk, pins = pin_table()
    assert settle_after_edge(t, clk, pins, 1.2).pin == 1
    assert earliest_change_after_edge(t, clk, pins, 1.2).pin == 0


def test_pins_in_both_orders():
    t, clk, pins = pin_table()
    swapped = pins[:, ::-1]
    got = settle_after_edge(t, clk, swapped, 1.2, names=["B", "A"])
    assert (got.ns, got.pin, got.conversion) == (pytest.approx(2.32, abs=1e-3), "B", 1)
    got = earliest_change_after_edge(t, clk, swapped, 1.2, names=["B", "A"])
    assert (got.ns, got.pin, got.conversion) == (pytest.approx(0.98, abs=1e-3), "A", 1)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_conversion_in_both_orders(slow_first):
    # one pin, a rise of 0.4 ns and a fall of 0.1 ns, each 1.0 ns after its edge; the slow one
    # first or second: settle 1.0 + 0.36 = 1.36 ns in the slow one's conversion; the earliest
    # change, at 1.0 + 0.01 ns, in the fast one's
    vdd = 1.2
    t, clk = pwl(clock(vdd, PIN_EDGES), t_end=T_END)
    if slow_first:
        wave = pin([(0, 0), (2.04 * NS, 0), (2.44 * NS, vdd), (7.04 * NS, vdd), (7.14 * NS, 0), (T_END, 0)])
    else:
        wave = pin([(0, vdd), (2.04 * NS, vdd), (2.14 * NS, 0), (7.04 * NS, 0), (7.44 * NS, vdd),
                    (T_END, vdd)])
    settle = settle_after_edge(t, clk, wave, vdd)
    assert settle.ns == pytest.approx(1.36, abs=1e-3)
    assert settle.conversion == (0 if slow_first else 1)
    hold = earliest_change_after_edge(t, clk, wave, vdd)
    assert hold.ns == pytest.approx(1.01, abs=1e-3)
    assert hold.conversion == (1 if slow_first else 0)


def test_rise_and_fall_levels_not_swapped():
    # a fall of 1 ns from 2.04 ns: leaves 90 % at 2.14, reaches 10 % at 2.94 ns. A swapped level
    # would read settle 0.1 ns or hold 0.9 ns; a rise of 1 ns is timed the mirror way
    vdd = 1.08
    t, clk = pwl(clock(vdd, PIN_EDGES), t_end=T_END)
    fall = pin([(0, vdd), (2.04 * NS, vdd), (3.04 * NS, 0), (T_END, 0)])
    rise = pin([(0, 0), (7.04 * NS, 0), (8.04 * NS, vdd), (T_END, vdd)])
    assert settle_after_edge(t, clk, fall, vdd).ns == pytest.approx(1.9, abs=1e-3)
    assert earliest_change_after_edge(t, clk, fall, vdd).ns == pytest.approx(1.1, abs=1e-3)
    assert settle_after_edge(t, clk, rise, vdd).ns == pytest.approx(1.9, abs=1e-3)
    assert earliest_change_after_edge(t, clk, rise, vdd).ns == pytest.approx(1.1, abs=1e-3)


def test_a_glitch_settles_when_it_comes_back():
    # low, up to vdd at 2.5 ns, back to low by 3.5 ns: it settles at its return through 10 %
    vdd = 1.2
    t, clk = pwl(clock(vdd, PIN_EDGES), t_end=T_END)
    wave = pin([(0, 0), (2.04 * NS, 0), (2.54 * NS, vdd), (3.04 * NS, vdd), (4.04 * NS, 0), (T_END, 0)])
    assert settle_after_edge(t, clk, wave, vdd).ns == pytest.approx(2.9, abs=1e-3)
    assert earliest_change_after_edge(t, clk, wave, vdd).ns == pytest.approx(1.05, abs=1e-3)


def test_a_dip_inside_the_full_level_is_no_change():
    # high, dipping to 0.95 vdd: never leaves 90 %, so no change; the other pin is timed
    vdd = 1.2
    t, clk, pins = pin_table(vdd)
    dip = pin([(0, vdd), (2.5 * NS, vdd), (2.7 * NS, 0.95 * vdd), (2.9 * NS, vdd), (T_END, vdd)])
    got = earliest_change_after_edge(t, clk, np.column_stack([dip, pins[:, 1]]), vdd)
    assert (got.pin, got.conversion) == (1, 1)
    assert got.ns == pytest.approx(2.0, abs=1e-3)         # B leaves 10 % at 8.04 ns


def test_after_skips_the_early_conversions():
    t, clk, pins = pin_table()
    got = earliest_change_after_edge(t, clk, pins[:, :1], 1.2, after=5 * NS)
    assert got.conversion == 0 and got.edge_ns == pytest.approx(6.04, abs=1e-3)
    with pytest.raises(NoCrossing, match="rising CLK edge"):
        settle_after_edge(t, clk, pins, 1.2, after=7 * NS)          # one edge left: no conversion


@pytest.mark.parametrize("late", [
    [(0, 0), (8.0 * NS, 0), (8.4 * NS, 0.6), (T_END, 0.6)],          # stuck at half the supply
    [(0, 0), (10.9 * NS, 0), (11.3 * NS, 1.2), (T_END, 1.2)],        # still rising at the edge
])
def test_a_pin_that_does_not_settle_raises(late):
    t, clk, pins = pin_table()
    pins[:, 1] = pin(late)
    with pytest.raises(NotSettled, match="THERM3 is at .* 11.04"):
        settle_after_edge(t, clk, pins, 1.2, names=["THERM2", "THERM3"])


def test_a_pin_between_levels_at_an_opening_edge_raises_for_hold():
    vdd = 1.2
    t, clk = pwl(clock(vdd, PIN_EDGES), t_end=T_END)
    wave = pin([(0, 0), (5.9 * NS, 0), (6.2 * NS, vdd), (T_END, vdd)])    # mid-rail at 6.04 ns
    with pytest.raises(NotSettled, match="conversion 1"):
        earliest_change_after_edge(t, clk, wave, vdd)
    with pytest.raises(NotSettled, match="conversion 0"):
        settle_after_edge(t, clk, wave, vdd)


def test_no_change_at_all_raises():
    vdd = 1.2
    t, clk = pwl(clock(vdd, PIN_EDGES), t_end=T_END)
    quiet = np.column_stack([np.zeros(t.size), np.full(t.size, vdd)])
    with pytest.raises(NoCrossing, match="no pin"):
        earliest_change_after_edge(t, clk, quiet, vdd)
    with pytest.raises(NoCrossing, match="no pin"):
        settle_after_edge(t, clk, quiet, vdd)


def test_a_record_without_two_rising_edges_raises():
    vdd = 1.2
    t, clk = pwl(clock(vdd, [1.0]), t_end=T_END)
    _, _, pins = pin_table()
    for fn in (settle_after_edge, earliest_change_after_edge):
        with pytest.raises(NoCrossing, match="1 rising CLK edge"):
            fn(t, clk, pins, vdd)
        with pytest.raises(NoCrossing, match="0 rising CLK edge"):
            fn(t, np.zeros(t.size), pins, vdd)


def garbled_cases():
    t, clk, pins = pin_table()
    nan = pins.copy()
    nan[100, 0] = np.nan
    return [
        (t, clk, pins[:-1], 1.2, None),                 # pins one point short
        (t, clk[:-1], pins, 1.2, None),                 # clk one point short
        (t[:-1], clk, pins, 1.2, None),
        (t, clk, pins.T, 1.2, None),                    # pins x points, transposed
        (t, clk, nan, 1.2, None),
        (t, clk, np.zeros((t.size, 0)), 1.2, None),     # no pin
        (t, clk, pins, 1.2, ["A"]),                     # one name for two pins
        (t, clk, pins, 1.2, "AB"),
        (t, clk, pins, 0.0, None),
        (t, clk, pins, float("nan"), None),
        (t[::-1], clk, pins, 1.2, None),                # time running backwards
        (t, clk, [["x", "y"]] * t.size, 1.2, None),
        (t, clk, None, 1.2, None),
        ([], [], [], 1.2, None),
    ]


@pytest.mark.parametrize("case", range(len(garbled_cases())))
def test_garbled_pin_tables_raise(case):
    t, clk, pins, vdd, names = garbled_cases()[case]
    for fn in (settle_after_edge, earliest_change_after_edge):
        with pytest.raises(MeasError):
            fn(t, clk, pins, vdd, names=names)


def test_wrdata_file_of_clk_and_two_pins():
    # CLK rises over 1.0 .. 1.1, 6.0 .. 6.1 and 11.0 .. 11.1 ns (50 % at 1.05, 6.05, 11.05 ns);
    # D0 rises over 2.0 .. 2.5 ns and falls over 7.0 .. 7.2 ns; D1 rises over 8.0 .. 8.4 ns
    t, waves = read_waves(CASES / "wrdata_clk_two_pins.txt", 3)
    clk, pins = waves[:, 0], waves[:, 1:]
    settle = settle_after_edge(t, clk, pins, 1.2, names=["D0", "D1"])
    assert (settle.ns, settle.pin, settle.conversion) == (pytest.approx(2.31, abs=1e-6), "D1", 1)
    hold = earliest_change_after_edge(t, clk, pins, 1.2, names=["D0", "D1"])
    assert (hold.ns, hold.pin, hold.conversion) == (pytest.approx(0.97, abs=1e-6), "D0", 1)
    # D0 alone: its conversion-0 rise (90 % at 2.45 ns) is its slowest, 1.40 ns
    assert settle_after_edge(t, clk, pins[:, 0], 1.2).ns == pytest.approx(1.40, abs=1e-6)


def test_wrdata_file_with_a_pin_stuck_mid_rail_raises():
    t, waves = read_waves(CASES / "wrdata_clk_pin_unsettled.txt", 3)
    with pytest.raises(NotSettled, match="D1"):
        settle_after_edge(t, waves[:, 0], waves[:, 1:], 1.2, names=["D0", "D1"])


@pytest.mark.parametrize("name, nvec", [("wrdata_clk_two_pins.txt", 2), ("no_such_file.txt", 3),
                                        ("wrdata_garbled.txt", 3)])
def test_wrdata_file_missing_or_of_the_wrong_width_raises(name, nvec):
    with pytest.raises(MeasError):
        read_waves(CASES / name, nvec)
