"""meas.curve: the 16-code trim curve (finding R1)."""

import pytest

from meas import MeasError
from meas.curve import check_monotonic, nearest_code, reach, steps, trim_range

CODES = range(-8, 8)


def ideal_curve(t_bal=0.0, delta=8.0):
    """t(C) = t_bal - delta C - delta / 2."""
    return {c: t_bal - delta * c - delta / 2 for c in CODES}


def curve_from_steps(t_top, step_list):
    """t(-8) = t_top, t(C + 1) = t(C) - step_list[C + 8]."""
    assert len(step_list) == 15
    curve = {-8: t_top}
    for c in range(-8, 7):
        curve[c + 1] = curve[c] - step_list[c + 8]
    return curve


# unequal steps, smallest 5 mV and largest 11 mV, the largest first
UNEQUAL = [11.0, 6.0, 9.5, 7.0, 8.0, 6.5, 10.0, 5.5, 8.5, 7.5, 9.0, 6.0, 5.0, 10.5, 7.0]


def test_ideal_curve():
    curve = ideal_curve(t_bal=-150.0)
    assert steps(curve) == pytest.approx([8.0] * 15)
    assert check_monotonic(curve) == 0
    assert trim_range(curve) == pytest.approx((64.0, 56.0))   # the design's -64 .. +56 mV


@pytest.mark.parametrize("order", [UNEQUAL, UNEQUAL[::-1]])
def test_unequal_steps_in_both_orders(order):
    curve = curve_from_steps(40.0, order)
    got = steps(curve)
    assert got == pytest.approx(order)              # in code order, t(C) - t(C + 1): positive
    assert min(got) == pytest.approx(5.0)
    assert max(got) == pytest.approx(11.0)
    assert got.index(min(got)) == order.index(5.0)
    assert check_monotonic(curve) == 0


def test_trim_range_known_curve():
    curve = curve_from_steps(40.0, UNEQUAL)
    up, down = trim_range(curve)
    assert up == pytest.approx(sum(UNEQUAL[:8]))      # 11 + 6 + 9.5 + 7 + 8 + 6.5 + 10 + 5.5 = 63.5
    assert up == pytest.approx(63.5)
    assert down == pytest.approx(sum(UNEQUAL[8:]))    # 8.5 + 7.5 + 9 + 6 + 5 + 10.5 + 7 = 53.5
    assert down == pytest.approx(53.5)
    rev_up, rev_down = trim_range(curve_from_steps(40.0, UNEQUAL[::-1]))
    assert (rev_up, rev_down) == pytest.approx((sum(UNEQUAL[::-1][:8]), sum(UNEQUAL[::-1][8:])))
    assert (rev_up, rev_down) == pytest.approx((59.0, 58.0))


def test_reach_known_curve_both_ends():
    curve = ideal_curve(t_bal=150.0)               # t(-8) = 210, t(7) = 90
    assert reach(curve, 150.0) == pytest.approx(60.0)
    assert reach(curve, 185.0) == pytest.approx(25.0)     # the top end is the nearer
    assert reach(curve, 110.0) == pytest.approx(20.0)     # the bottom end is the nearer
    assert reach(curve, 220.0) == pytest.approx(-10.0)    # outside the span: negative


def test_trim_range_of_a_short_bank_is_below_the_design_need():
    up, down = trim_range(ideal_curve(delta=6.0))
    assert up == pytest.approx(48.0) and up < 54.0
    assert down == pytest.approx(42.0) and down < 46.0


def test_non_monotonic_curve_fails_R1():
    # review finding R1: the step from -1 to 0 switches all units and the threshold jumps back up
    curve = ideal_curve(t_bal=-150.0)
    curve[0] = curve[-1] + 7.0
    for c in range(1, 8):
        curve[c] = curve[0] - 8.0 * c
    assert check_monotonic(curve) == 1
    assert steps(curve)[7] == pytest.approx(-7.0)


def test_flat_step_counts_as_not_falling():
    curve = ideal_curve()
    curve[3] = curve[2]
    curve[6] = curve[5] + 0.5
    assert check_monotonic(curve) == 2


def test_curve_with_the_wrong_sign_fails_everywhere():
    curve = {c: 8.0 * c for c in CODES}    # threshold rising with the code
    assert check_monotonic(curve) == 15
    assert trim_range(curve) == pytest.approx((-64.0, -56.0))


@pytest.mark.parametrize("ideal, expected", [
    (5.0, -1),      # t(-1) = +4 is 1 mV off, t(0) = -4 is 9 mV off: the answer on the negative side
    (-13.0, 1),     # t(1) = -12 is 1 mV off: the answer on the other side
    (-15.0, 1),     # t(1) 3 mV off, t(2) = -20 5 mV off
    (-17.0, 2),
    (0.0, 0),       # t(0) = -4 and t(-1) = +4 tie: the lower |C|
    (500.0, -8),    # beyond the range: the end code
    (-500.0, 7),
])
def test_nearest_code(ideal, expected):
    assert nearest_code(ideal_curve(), ideal) == expected


def test_nearest_code_tie_of_equal_magnitude_takes_the_lower_code():
    curve = {c: 100.0 - c * c for c in CODES}     # t(2) = t(-2) = 96
    assert nearest_code(curve, 96.0) == -2
    assert nearest_code(curve, 96.2) == -2
    assert nearest_code(curve, 99.0) == -1         # t(1) = t(-1) = 99


@pytest.mark.parametrize("fn", [steps, check_monotonic, trim_range, lambda c: nearest_code(c, 0.0),
                                lambda c: reach(c, 0.0)])
def test_missing_code_raises(fn):
    curve = ideal_curve()
    del curve[5]
    with pytest.raises(MeasError, match="lacks codes"):
        fn(curve)


@pytest.mark.parametrize("bad", [
    {},
    None,
    [1.0] * 16,
    {**ideal_curve(), 8: -68.0},
    {**ideal_curve(), 3: float("nan")},
    {**ideal_curve(), 3: "x"},
    {**{c: 1.0 for c in CODES if c != 2}, 2.5: 1.0, 2: 1.0},
])
def test_garbled_curve_raises(bad):
    with pytest.raises(MeasError):
        check_monotonic(bad)


def test_nearest_code_rejects_bad_ideal():
    with pytest.raises(MeasError):
        nearest_code(ideal_curve(), float("inf"))


def test_carry_ratio_known_answers():
    from meas.curve import carry_ratio
    even = {c: 100.0 - 10.0 * c for c in range(-8, 8)}
    assert carry_ratio(even) == pytest.approx(1.0)
    short = dict(even)
    for c in range(0, 8):           # the step from -1 to 0 is 4 mV instead of 10
        short[c] += 6.0
    # neighbours: t(-2)-t(-1) = 10, t(0)-t(1) = 10; carry 4: ratio 0.4
    assert carry_ratio(short) == pytest.approx(0.4)
    long_ = dict(even)
    for c in range(0, 8):
        long_[c] -= 5.0             # carry 15 against 10
    assert carry_ratio(long_) == pytest.approx(1.5)


def test_carry_ratio_unequal_neighbours_both_orders():
    from meas.curve import carry_ratio
    t = {c: 100.0 - 10.0 * c for c in range(-8, 8)}
    a = dict(t)
    for c in range(-8, -1):
        a[c] += 4.0                 # t(-2) - t(-1) = 14, t(0) - t(1) = 10: mean 12, carry 10
    assert carry_ratio(a) == pytest.approx(10.0 / 12.0)
    b = dict(t)
    for c in range(1, 8):
        b[c] -= 4.0                 # t(-2) - t(-1) = 10, t(0) - t(1) = 14: same mean
    assert carry_ratio(b) == pytest.approx(10.0 / 12.0)


def test_carry_ratio_missing_code_or_flat_neighbours_fails():
    from meas import MeasError
    from meas.curve import carry_ratio
    t = {c: 100.0 - 10.0 * c for c in range(-8, 8)}
    del t[1]
    with pytest.raises(MeasError):
        carry_ratio(t)
    flat = {c: 5.0 for c in range(-8, 8)}
    with pytest.raises(MeasError):
        carry_ratio(flat)
