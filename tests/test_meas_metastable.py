"""meas.metastable: time constants from (distance, time) points, the rate of an unfinished
decision, flip times; known answers tight enough to catch a factor of 2 or a swapped sign, and
garbled input."""
import math

import numpy as np
import pytest

from meas import MeasError
from meas import metastable as ms


def _points(tau, a, ds):
    return list(ds), [a - tau * math.log(d) for d in ds]


def test_time_constant_known_answer():
    d, t = _points(120e-12, 0.5e-9, [1e-3, 2e-3, 5e-3, 1e-2, 2e-2])
    fit = ms.time_constant(d, t)
    assert fit.tau_s == pytest.approx(120e-12, rel=1e-9)
    assert fit.intercepts["all"] == pytest.approx(0.5e-9, rel=1e-9)
    assert fit.rms_s == pytest.approx(0.0, abs=1e-18)
    assert fit.points == 5


def test_time_constant_groups_share_tau_not_intercept():
    d1, t1 = _points(100e-12, 0.60e-9, [1e-3, 3e-3, 1e-2])
    d2, t2 = _points(100e-12, 0.55e-9, [1e-3, 3e-3, 1e-2])
    fit = ms.time_constant(d1 + d2, t1 + t2, ["rise"] * 3 + ["fall"] * 3)
    assert fit.tau_s == pytest.approx(100e-12, rel=1e-9)
    assert fit.intercepts["rise"] == pytest.approx(0.60e-9, rel=1e-9)
    assert fit.intercepts["fall"] == pytest.approx(0.55e-9, rel=1e-9)


def test_time_constant_least_squares_with_noise():
    rng = np.random.default_rng(7)
    ds = np.geomspace(3e-6, 1e-4, 12)
    t = 2e-9 - 0.1e-9 * np.log(ds) + rng.normal(0, 2e-12, ds.size)
    fit = ms.time_constant(ds, t)
    assert fit.tau_s == pytest.approx(0.1e-9, rel=0.03)
    assert 1e-12 < fit.rms_s < 3e-12


def test_time_constant_refuses_falling_times_and_bad_input():
    d, t = _points(-100e-12, 0.5e-9, [1e-3, 3e-3, 1e-2])     # times fall as d shrinks
    with pytest.raises(MeasError):
        ms.time_constant(d, t)
    with pytest.raises(MeasError):                             # too few points
        ms.time_constant([1e-3, 1e-2], [1e-9, 0.9e-9])
    with pytest.raises(MeasError):                             # a zero distance
        ms.time_constant([0.0, 1e-3, 1e-2], [1e-9, 0.9e-9, 0.8e-9])
    with pytest.raises(MeasError):                             # a garbled time
        ms.time_constant([1e-4, 1e-3, 1e-2], [1e-9, float("nan"), 0.8e-9])
    with pytest.raises(MeasError):                             # unequal lengths
        ms.time_constant([1e-4, 1e-3, 1e-2], [1e-9, 0.9e-9])
    with pytest.raises(MeasError):                             # a span under a factor e
        ms.time_constant([1.0e-3, 1.5e-3, 2.0e-3], [1e-9, 0.95e-9, 0.9e-9])
    with pytest.raises(MeasError):                             # a group of one point
        ms.time_constant([1e-4, 1e-3, 1e-2], [1e-9, 0.9e-9, 0.8e-9], ["a", "a", "b"])
    with pytest.raises(MeasError):
        ms.time_constant("abc", [1, 2, 3])


def test_rate_known_answer():
    # latch: tau 0.1 ns, flip at 2 ns for d = 1 uV, so a = 2 ns + 0.1 ns ln(1e-6);
    # capture at 5 ns: d_cut = 1 uV * exp(-30)
    tl, tc = 0.1e-9, 0.125e-9
    a = 2e-9 + tl * math.log(1e-6)
    r = ms.unfinished_rate(tl, a, tc, 1.25e-9, 2.65e-9, 5e-9, comparators=7, full_scale_v=0.4)
    ln_cut = math.log(1e-6) - 30.0
    ln_n = ln_cut + 1.4e-9 * (1 / tl - 1 / tc)
    want = 2 * 7 / 0.4 * math.exp(ln_n)
    assert r.per_conversion == pytest.approx(want, rel=1e-9)
    assert r.log10 == pytest.approx(math.log10(want), abs=1e-9)
    assert r.window_cut_v == pytest.approx(math.exp(ln_cut), rel=1e-9)
    assert r.log10_window_v == pytest.approx(ln_n / math.log(10), abs=1e-9)
    # a latch twice as slow is many decades worse, not a factor of 2
    r2 = ms.unfinished_rate(2 * tl, a, tc, 1.25e-9, 2.65e-9, 5e-9)
    assert r2.log10 > r.log10 + 5


def test_rate_scales_with_comparators_and_full_scale():
    args = (0.1e-9, -0.5e-9, 0.12e-9, 1.2e-9, 2.6e-9, 5e-9)
    one = ms.unfinished_rate(*args, comparators=1, full_scale_v=0.4)
    seven = ms.unfinished_rate(*args, comparators=7, full_scale_v=0.4)
    wide = ms.unfinished_rate(*args, comparators=7, full_scale_v=0.8)
    assert seven.log10 - one.log10 == pytest.approx(math.log10(7), abs=1e-12)
    assert seven.log10 - wide.log10 == pytest.approx(math.log10(2), abs=1e-12)


def test_rate_underflow_keeps_the_logarithm():
    r = ms.unfinished_rate(0.01e-9, -10e-9, 0.12e-9, 1.2e-9, 2.6e-9, 5e-9)
    assert r.per_conversion == 0.0
    assert math.isfinite(r.log10) and r.log10 < -300


def test_rate_refuses_bad_instants_and_values():
    with pytest.raises(MeasError):          # precharge in normal operation before the cut
        ms.unfinished_rate(0.1e-9, 0.0, 0.12e-9, 2.6e-9, 1.2e-9, 5e-9)
    with pytest.raises(MeasError):          # capture before the precharge
        ms.unfinished_rate(0.1e-9, 0.0, 0.12e-9, 1.2e-9, 2.6e-9, 2.0e-9)
    with pytest.raises(MeasError):
        ms.unfinished_rate(-0.1e-9, 0.0, 0.12e-9, 1.2e-9, 2.6e-9, 5e-9)
    with pytest.raises(MeasError):
        ms.unfinished_rate(0.1e-9, None, 0.12e-9, 1.2e-9, 2.6e-9, 5e-9)
    with pytest.raises(MeasError):
        ms.unfinished_rate(0.1e-9, 0.0, 0.12e-9, 1.2e-9, 2.6e-9, 5e-9, comparators=0)


def test_flip_time():
    t = np.linspace(0, 10e-9, 1001)
    up = np.clip((t - 3e-9) / 1e-9, 0, 1) * 1.2        # 0 -> 1.2 V between 3 and 4 ns
    # reaches 0.9 * 1.2 V at 3.9 ns: 2.9 ns after a start at 1 ns
    assert ms.flip_time(t, up, 1.2, 1e-9, 8e-9) == pytest.approx(2.9e-9, abs=1e-13)
    assert ms.flip_time(t, up, 1.2, 5e-9, 8e-9) is None          # held high there
    assert ms.flip_time(t, up, 1.2, 1e-9, 3.5e-9) == math.inf     # mid-level at the end
    glitch = 1.2 * np.exp(-((t - 4e-9) / 0.3e-9) ** 2)           # up and back to 0
    f = ms.flip_time(t, glitch, 1.2, 1e-9, 8e-9)
    assert 4.3e-9 < f + 1e-9 < 4.8e-9                            # the return below 0.12 V
    with pytest.raises(MeasError):
        ms.flip_time(t, up, 1.2, 1e-9, 12e-9)                     # past the record
    with pytest.raises(MeasError):
        ms.flip_time(t, up[:-1], 1.2, 1e-9, 8e-9)


def test_both_low_and_level():
    t = np.linspace(0, 1, 11)
    a = np.array([1, 1, 0, 0, 0, 1, 1, 1, 1, 1, 1], float)
    b = np.array([1, 1, 1, 1, 1, 1, 0, 0, 1, 1, 1], float)
    assert not ms.both_low(t, a, b, 0.5)
    b[4] = 0.0
    assert ms.both_low(t, a, b, 0.5)
    assert ms.level(1.1, 1.2) == 1 and ms.level(0.1, 1.2) == 0 and ms.level(0.6, 1.2) is None
    with pytest.raises(MeasError):
        ms.level("x", 1.2)


def test_lowest_upper_and_highest_lower():
    t = np.linspace(0, 1, 6)
    o1 = np.array([1.2, 0.9, 0.55, 0.50, 0.2, 0.0])   # two latch outputs: down together, then apart
    o2 = np.array([1.2, 0.9, 0.56, 0.52, 0.9, 1.2])
    assert ms.lowest_upper(t, o1, o2) == pytest.approx(0.52)
    assert ms.highest_lower(t, o1, o2) == pytest.approx(1.2)
    assert ms.highest_lower(t, 1.2 - o1, 1.2 - o2) == pytest.approx(0.68)
    with pytest.raises(MeasError):
        ms.lowest_upper(t, o1, o2[:-1])
    with pytest.raises(MeasError):
        ms.highest_lower(t, o1, [float("nan")] * 6)
