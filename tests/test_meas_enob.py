"""The ENOB test's arithmetic (meas.enob): the design plan's two reference figures, and refusals."""
import numpy as np
import pytest

from meas import MeasError
from meas.enob import CYCLES, N_RECORD, enob_bits

LSB_MV = 50.0
AMP_MV = 188.8              # -0.5 dBFS of +-200 mV


def sine_mv(cycles=CYCLES, n=N_RECORD):
    return AMP_MV * np.sin(2 * np.pi * cycles * np.arange(n) / n)


def quantise(v_mv, thresholds_mv):
    """The flash converter: CODE = number of thresholds below the input."""
    return np.sum(v_mv[:, None] > np.asarray(thresholds_mv)[None, :], axis=1)


IDEAL = [(k - 3) * LSB_MV for k in range(7)]


def test_ideal_quantiser_gives_3_02_bits():
    assert enob_bits(quantise(sine_mv(), IDEAL)) == pytest.approx(3.02, abs=0.01)


def test_alternating_quarter_lsb_errors_give_about_2_67_bits():
    errors = [12.5 * (-1) ** k for k in range(7)]
    t = [i + e for i, e in zip(IDEAL, errors)]
    assert enob_bits(quantise(sine_mv(), t)) == pytest.approx(2.67, abs=0.02)


def test_wrong_length_fails():
    with pytest.raises(MeasError, match="4096"):
        enob_bits(quantise(sine_mv(n=4095), IDEAL))


def test_non_coherent_record_fails():
    n = N_RECORD
    v = AMP_MV * np.sin(2 * np.pi * (CYCLES + 0.5) * np.arange(n) / n)
    with pytest.raises(MeasError, match="coherent"):
        enob_bits(quantise(v, IDEAL))


def test_cycle_count_sharing_a_factor_with_the_length_fails():
    with pytest.raises(MeasError, match="coherent"):
        enob_bits(quantise(sine_mv(cycles=388), IDEAL), cycles=388)


def test_code_out_of_range_fails():
    c = quantise(sine_mv(), IDEAL)
    c[10] = 8
    with pytest.raises(MeasError, match="outside"):
        enob_bits(c)


def test_constant_record_fails():
    with pytest.raises(MeasError):
        enob_bits(np.full(N_RECORD, 3))
