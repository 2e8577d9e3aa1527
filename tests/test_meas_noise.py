"""meas.noise: the windowed noise integral, the integration window, the node capacitance and the
input-referred estimate, against known answers."""
import math

import numpy as np
import pytest

from meas import MeasError, NoCrossing
from meas.noise import (K_BOLTZMANN, input_referred, integration_window, node_capacitance,
                        sinc2, window_variance)

PS = 1e-12
FREQ = np.geomspace(1e3, 1e12, 181)     # 20 points a decade, as the deck writes it


def test_sinc2_known_values():
    assert sinc2(0.0) == pytest.approx(1.0)
    assert sinc2(math.pi) == pytest.approx(0.0, abs=1e-30)
    assert sinc2(math.pi / 2) == pytest.approx((2 / math.pi) ** 2)


@pytest.mark.parametrize("t_int", [50 * PS, 123 * PS, 400 * PS])
def test_white_noise_over_the_window_is_s_over_2t(t_int):
    s = 4e-12                                   # A/sqrt(Hz)
    var = window_variance(FREQ, np.full(FREQ.size, s), t_int)
    assert var == pytest.approx(s ** 2 / (2 * t_int), rel=0.01)


def test_a_twice_longer_window_halves_the_variance():
    d = np.full(FREQ.size, 1e-12)
    assert window_variance(FREQ, d, 200 * PS) == pytest.approx(
        0.5 * window_variance(FREQ, d, 100 * PS), rel=0.01)


def test_flicker_below_the_window_integrates_to_k_ln():
    # K/f: the window's weight is 1 far below 1/T, so the part up to 1 MHz is K ln(1e6 / 1e3)
    k = 1e-20
    d = np.sqrt(k / FREQ)
    var = window_variance(FREQ, d, 100 * PS, upto=1e6)
    assert var == pytest.approx(k * math.log(1e3), rel=0.01)


def test_spectrum_short_of_the_window_or_garbled_fails():
    with pytest.raises(MeasError):       # ends at 1 GHz: short of 10 / 100 ps = 100 GHz
        window_variance(np.geomspace(1e3, 1e9, 50), np.full(50, 1e-12), 100 * PS)
    with pytest.raises(MeasError):
        window_variance(FREQ[::-1], np.full(FREQ.size, 1e-12), 100 * PS)
    with pytest.raises(MeasError):
        window_variance(FREQ, np.full(FREQ.size - 1, 1e-12), 100 * PS)
    bad = np.full(FREQ.size, 1e-12)
    bad[3] = np.nan
    with pytest.raises(MeasError):
        window_variance(FREQ, bad, 100 * PS)
    with pytest.raises(MeasError):
        window_variance(FREQ, np.full(FREQ.size, 1e-12), 0.0)
    with pytest.raises(MeasError):
        window_variance(FREQ, np.full(FREQ.size, 1e-12), 100 * PS, upto=1e2)


def _conversion(vdd=1.2, edge=6.0e-9, t_half=30 * PS, t_x=80 * PS, t_o=130 * PS):
    """CKI rising through vdd/2 at edge + t_half; X falls at 10 V/ns from edge + t_x; the outputs
    fall at 5 V/ns from edge + t_o. Sampled every 1 ps from 5 ns to 7 ns."""
    t = np.arange(5.0e-9, 7.0e-9, 1 * PS)
    cki = np.clip((t - (edge + t_half)) / (60 * PS) + 0.5, 0, 1) * vdd
    x = np.clip(vdd - 10e9 * np.clip(t - (edge + t_x), 0, None), 0, None)
    o = np.clip(vdd - 5e9 * np.clip(t - (edge + t_o), 0, None), 0, None)
    return t, cki, x, o


def test_integration_window_known_times():
    t, cki, x, o = _conversion()
    start, end = integration_window(t, cki, o, o, 1.2, 5.9e-9)
    assert start == pytest.approx(6.030e-9, abs=0.5 * PS)
    # the outputs fall 50 mV at 5 V/ns: 10 ps after they start at 6.130 ns
    assert end == pytest.approx(6.140e-9, abs=0.5 * PS)
    # the mean of the outputs: one falling alone counts half
    start2, end2 = integration_window(t, cki, o, np.full(t.size, 1.2), 1.2, 5.9e-9)
    assert end2 == pytest.approx(6.150e-9, abs=0.5 * PS)


def test_integration_window_without_its_edges_fails():
    t, cki, x, o = _conversion()
    with pytest.raises(NoCrossing):
        integration_window(t, np.zeros(t.size), o, o, 1.2, 5.9e-9)
    with pytest.raises(NoCrossing):
        integration_window(t, cki, np.full(t.size, 1.2), np.full(t.size, 1.2), 1.2, 5.9e-9)


def test_node_capacitance_from_the_slope():
    t, cki, x, o = _conversion()
    # 10 V/ns and 150 uA: 15 fF; the two nodes' mean, one 20 mV above the other
    c = node_capacitance(t, x, x + 0.02, 1.05, 6.0e-9, 150e-6)
    assert c == pytest.approx(15e-15, rel=0.01)
    with pytest.raises(MeasError):
        node_capacitance(t, x, x, 1.05, 6.0e-9, -1e-6)
    with pytest.raises(NoCrossing):
        node_capacitance(t, x, x, 1.05, 6.9e-9, 150e-6)


def test_input_referred_known_answer_and_either_sign_of_g():
    s, g, t_int, c, temp = 4e-12, 500e-6, 120 * PS, 14e-15, 27.0
    got = input_referred(FREQ, np.full(FREQ.size, s), g, t_int, c, temp)
    want_int = math.sqrt(s ** 2 / (2 * t_int)) / g
    want_reset = math.sqrt(2 * K_BOLTZMANN * 300.15 * c) / (g * t_int)
    assert got["int"] == pytest.approx(want_int, rel=0.01)
    assert got["reset"] == pytest.approx(want_reset, rel=1e-6)
    assert got["total"] == pytest.approx(math.hypot(want_int, want_reset), rel=0.01)
    assert input_referred(FREQ, np.full(FREQ.size, s), -g, t_int, c, temp) == pytest.approx(got)
    # a doubled transconductance halves both parts (not a factor 4, not unchanged)
    twice = input_referred(FREQ, np.full(FREQ.size, s), 2 * g, t_int, c, temp)
    assert twice["total"] == pytest.approx(0.5 * got["total"], rel=1e-6)
    with pytest.raises(MeasError):
        input_referred(FREQ, np.full(FREQ.size, s), 0.0, t_int, c, temp)
    with pytest.raises(MeasError):
        input_referred(FREQ, np.full(FREQ.size, s), g, t_int, c, -300.0)


def test_noise_post_reads_each_printed_figure_once():
    import pathlib
    import sys
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
    import noise_post
    log = "Reference value : 1e-09\n\ngm_us = 516.48\n\nibranch_ua = 145.77\n"
    assert noise_post.printed(log, "gm_us") == pytest.approx(516.48)
    assert noise_post.printed(log, "ibranch_ua") == pytest.approx(145.77)
    with pytest.raises(MeasError):
        noise_post.printed(log, "vbal_mv")
    with pytest.raises(MeasError):
        noise_post.printed(log + "gm_us = 1\n", "gm_us")
