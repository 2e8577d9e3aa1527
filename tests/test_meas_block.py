"""meas.block: the model's timing figures from a block run (aperture, decision delay)."""
import numpy as np
import pytest

from meas import MeasError, NoCrossing
from meas.block import aperture_ps, decision_delays, parse_aperture


def _aperture_lines(k, true_ps, lo=-300.0, hi=340.0, steps=7, vdd=1.2):
    out = []
    for _ in range(steps):
        m = 0.5 * (lo + hi)
        dec = m > true_ps          # a step after the sampling instant: the input was still high
        out.append(f"aperture {k} {m:g} {vdd if dec else 0.0} {vdd}")
        lo, hi = (lo, m) if dec else (m, hi)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("true_ps", [-180.0, 12.0, 115.0, 250.0])
def test_aperture_known_answers(true_ps):
    steps = parse_aperture("Note: x\n" + _aperture_lines(6, true_ps), 6)
    # the CLK pin crosses 50 % 110 ps after the clock PWL's edge starts
    got = aperture_ps(steps, -300.0, 340.0, 110.0)
    assert got == pytest.approx(true_ps - 110.0, abs=2.5 + 1e-9)


def test_aperture_other_comparator_or_garbled_raises():
    text = _aperture_lines(6, 12.0)
    with pytest.raises(MeasError):
        parse_aperture(text, 5)
    with pytest.raises(MeasError):
        parse_aperture("aperture 6 20 0.6 1.2\n", 6)         # undecided output
    with pytest.raises(MeasError):
        parse_aperture("aperture 6 20 1.2\n", 6)
    with pytest.raises(NoCrossing):                           # outside the window
        aperture_ps(parse_aperture(_aperture_lines(6, 500.0), 6), -300.0, 340.0, 110.0)


def _two_conversions(vdd=1.2, rise_at=0.52e-9, fall_at=0.61e-9):
    """CLK rising at 1 ns and 6 ns with 80 ps edges centred there (50 % at 1.0 and 6.0 ns); q
    rises rise_at after the first 50 % crossing and falls fall_at after the second."""
    t = np.linspace(0.0, 10e-9, 10001)
    clk = np.where(((t - 1e-9) % 5e-9) < 2.5e-9, vdd, 0.0) * (t >= 1e-9)
    clk = np.interp(t, t, clk)
    clk = np.convolve(clk, np.ones(80) / 80, mode="same")     # 80 ps edges
    c1 = 1.0e-9
    c2 = 6.0e-9
    q = np.where(t < c1 + rise_at, 0.0, vdd)
    q = np.where(t >= c2 + fall_at, 0.0, q)
    q = np.convolve(q, np.ones(20) / 20, mode="same")
    return t, clk, q


def test_decision_delays_known_answers_and_order():
    t, clk, q = _two_conversions(rise_at=0.52e-9, fall_at=0.61e-9)
    rise, fall = decision_delays(t, clk, q, 1.2, 0.9e-9, 5.9e-9)
    assert rise == pytest.approx(0.52, abs=0.02) and fall == pytest.approx(0.61, abs=0.02)
    t, clk, q = _two_conversions(rise_at=0.61e-9, fall_at=0.52e-9)
    rise, fall = decision_delays(t, clk, q, 1.2, 0.9e-9, 5.9e-9)
    assert rise == pytest.approx(0.61, abs=0.02) and fall == pytest.approx(0.52, abs=0.02)


def test_decision_delay_without_a_move_raises():
    t, clk, q = _two_conversions()
    with pytest.raises(NoCrossing):
        # q does not rise in the second conversion
        decision_delays(t, clk, q, 1.2, 5.9e-9, 5.9e-9)
