"""meas.ramp: the whole circuit's 256-conversion ramp."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasError, NoCrossing
from meas.ramp import (RAMP_RESOLUTION_MV, STEP_MV, bubbles, code_faults, model_error, read_wrdata,
                       step_mv, to_bits, transitions, trim_error)

CASES = Path(__file__).parent / "cases"
IDEAL = [-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0]


def converter(thresholds_mv):
    """The thermometer a converter with these thresholds gives on the staircase: 256 x 7 of 0/1."""
    vin = np.array([step_mv(i) for i in range(256)])
    return (vin[:, None] > np.asarray(thresholds_mv)[None, :]).astype(int)


def from_zeros(zeros, rows=256):
    """A clean thermometer whose column k holds zeros[k] zeros, then ones."""
    return (np.arange(rows)[:, None] >= np.asarray(zeros)[None, :]).astype(int)


def test_staircase_positions():
    assert step_mv(0) == pytest.approx(-199.21875)
    assert step_mv(255) == pytest.approx(199.21875)
    # ideal transition k on the boundary between steps 32(k+1)-1 and 32(k+1)
    for k, t in enumerate(IDEAL):
        assert step_mv(32 * (k + 1) - 1) < t < step_mv(32 * (k + 1))
    assert RAMP_RESOLUTION_MV == pytest.approx(0.78125)


def test_ideal_ramp():
    therm = from_zeros([32 * (k + 1) for k in range(7)])
    assert transitions(therm) == pytest.approx(IDEAL, abs=1e-9)
    # every reading on its ideal boundary: the bound is half a staircase step (D4)
    assert trim_error(transitions(therm)) == pytest.approx(0.78125, abs=1e-9)
    assert bubbles(therm) == 0
    assert code_faults(therm.sum(axis=1)) == 0


def test_known_transitions_from_a_comparator_model():
    true = [-151.3, -97.2, -50.1, 3.3, 48.0, 101.9, 149.2]
    got = transitions(converter(true))
    # every reading within half a staircase step of the real threshold
    for t_read, t_true in zip(got, true):
        assert abs(t_read - t_true) <= RAMP_RESOLUTION_MV
    # and exactly the staircase boundary above the last 0
    assert got == pytest.approx([-151.5625, -96.875, -50.0, 3.125, 48.4375, 101.5625, 148.4375])
    assert trim_error(got) == pytest.approx(3.125 + 0.78125)    # distance read plus half a step


def test_transitions_off_by_one_step_caught():
    therm = from_zeros([32 * (k + 1) + (1 if k == 4 else 0) for k in range(7)])
    got = transitions(therm)
    assert got[4] == pytest.approx(50.0 + 1.5625)
    assert got[:4] + got[5:] == pytest.approx(IDEAL[:4] + IDEAL[5:])
    assert trim_error(got) == pytest.approx(1.5625 + 0.78125)
    early = transitions(from_zeros([32 * (k + 1) - (1 if k == 0 else 0) for k in range(7)]))
    assert early[0] == pytest.approx(-150.0 - 1.5625)


def test_missing_code_counted():
    # comparators 3 and 4 at the same threshold: code 4 never appears (a jump from 3 to 5)
    therm = converter([-150.3, -100.3, -50.3, 20.1, 20.1, 100.3, 150.3])
    codes = therm.sum(axis=1)
    assert 4 not in codes
    assert code_faults(codes) == 1
    assert bubbles(therm) == 0


def test_code_zero_vanishing_counted_R2():
    # cmp_m150 trimmed to -206 mV: the ramp never shows code 0
    codes = converter([-206.0, -100.3, -50.3, 0.3, 50.3, 100.3, 150.3]).sum(axis=1)
    assert code_faults(codes) == 1


@pytest.mark.parametrize("codes, faults", [
    ([0, 1, 2, 3, 4, 5, 6, 7], 0),
    ([0, 0, 1, 1, 2, 3, 4, 5, 6, 7, 7], 0),
    ([0, 1, 2, 3, 5, 6, 7], 1),               # 4 missing
    ([0, 1, 2, 4, 3, 5, 6, 7], 1),            # one backward step
    ([0, 1, 3, 2, 5, 6, 7], 2),               # 4 missing and a backward step
    ([0, 1, 2, 3, 4, 5, 6, 7, 6, 7, 6, 7], 2),  # two backward steps
    ([7, 6, 5, 4, 3, 2, 1, 0], 7),            # the ramp run backwards
    ([3], 7),
])
def test_code_faults(codes, faults):
    assert code_faults(np.array(codes)) == faults


@pytest.mark.parametrize("bad", [[], [0, 1, 8], [0, -1, 2], [0.0, 1.5], [[0, 1], [2, 3]], None, "0123"])
def test_code_faults_rejects_garbled_codes(bad):
    with pytest.raises(MeasError):
        code_faults(bad)


def test_a_bubble_counted():
    therm = from_zeros([32 * (k + 1) for k in range(7)])
    therm[100, 4] = 1      # THERM4 fires below THERM3: 1 1 1 0 1 0 0
    assert bubbles(therm) == 1
    therm[40, 2] = 1       # 1 0 1 0 0 0 0
    assert bubbles(therm) == 2
    therm[200, 6] = 0      # a 0 at the top only: still of the form 1..10..0
    assert bubbles(therm) == 2


def test_a_sparkle_is_a_bubble_and_a_backward_code():
    therm = from_zeros([32 * (k + 1) for k in range(7)])
    therm[50, 5] = 1
    assert bubbles(therm) == 1
    assert code_faults(therm.sum(axis=1)) == 1


@pytest.mark.parametrize("k, level", [(0, 0), (6, 0), (3, 1)])
def test_column_without_transition_raises(k, level):
    therm = from_zeros([32 * (j + 1) for j in range(7)])
    therm[:, k] = level
    with pytest.raises(NoCrossing, match=f"THERM{k}"):
        transitions(therm)


@pytest.mark.parametrize("rows", [255, 257, 2])
def test_transitions_need_the_whole_ramp(rows):
    therm = from_zeros([rows // 2] * 7, rows=rows)
    with pytest.raises(MeasError, match="rows"):
        transitions(therm)


@pytest.mark.parametrize("bad", [np.zeros((256, 6), int), np.full((256, 7), 2), np.zeros((0, 7), int),
                                 np.zeros(256, int), None])
def test_bit_tables_garbled_raise(bad):
    with pytest.raises(MeasError):
        transitions(bad)
    with pytest.raises(MeasError):
        bubbles(bad)


def test_trim_error_picks_the_worst_of_either_sign():
    # readings off ideal by these distances; the bound adds half a staircase step to the worst
    errors = [3.0, 0.5, -1.0, -9.0, 0.0, 2.0, 8.5]
    assert trim_error([i + e for i, e in zip(IDEAL, errors)]) == pytest.approx(9.78125)
    assert trim_error([i + e for i, e in zip(IDEAL, errors[::-1])]) == pytest.approx(9.78125)
    assert trim_error([i - e for i, e in zip(IDEAL, errors)]) == pytest.approx(9.78125)
    assert trim_error([i + e for i, e in zip(IDEAL, [0, 0, 0, 0, 0, 0, -12.6])]) == pytest.approx(13.38125)


@pytest.mark.parametrize("k, sign", [(6, +1), (0, -1), (3, +1), (2, -1)])
def test_transition_13_2_mv_from_ideal_fails_12_5_D4(k, sign):
    # the review's case: the true transition 13.2 mV from ideal reads 12.5 mV off the staircase
    true = list(IDEAL)
    true[k] = IDEAL[k] + sign * 13.2
    got = transitions(converter(true))
    assert abs(got[k] - IDEAL[k]) == pytest.approx(12.5)          # the reading alone would pass
    assert trim_error(got) == pytest.approx(12.5 + 0.78125)
    assert trim_error(got) > 12.5
    assert trim_error(got) >= 13.2                                 # the bound holds the truth


def test_transition_exactly_on_a_staircase_boundary_D4():
    # the true transition on a boundary (12.5 mV = 8 steps above ideal): read exactly, bound 13.28
    true = list(IDEAL)
    true[4] = 50.0 + 8 * STEP_MV
    got = transitions(converter(true))
    assert got[4] == pytest.approx(62.5)
    assert trim_error(got) == pytest.approx(13.28125)
    # one on a staircase level (the comparator sees vin == threshold, reads 0): the boundary above
    true[4] = step_mv(32 * 5 + 3)
    got = transitions(converter(true))
    assert got[4] == pytest.approx(true[4] + RAMP_RESOLUTION_MV)
    # the truth 3.5 steps from ideal, read 4 steps off: bound 4 steps plus a half
    assert trim_error(got) == pytest.approx(4 * STEP_MV + RAMP_RESOLUTION_MV)


def test_trim_error_bounds_the_true_error_over_a_sweep_D4():
    # true errors swept over two steps in 0.01 mV: the bound is never below the truth and never
    # more than a whole step above it (a bound of 2x half a step, or none, would show)
    for e in np.arange(-3.2, 3.2, 0.01):
        true = list(IDEAL)
        true[5] = 100.0 + e
        bound = trim_error(transitions(converter(true)))
        assert abs(e) <= bound + 1e-9
        assert bound - abs(e) <= STEP_MV + 1e-9


@pytest.mark.parametrize("bad", [IDEAL[:6], IDEAL + [200.0], IDEAL[:6] + [float("nan")], None, "0123456",
                                 IDEAL[:6] + ["x"], IDEAL[:6] + [None]])
def test_trim_error_rejects_garbled(bad):
    with pytest.raises(MeasError):
        trim_error(bad)


def test_model_error_known_distances():
    # a model 0.9 mV above the reading at k = 2 and 2.4 mV below it at k = 5: 2.4 mV read
    read = [-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0]
    model = [-150.3, -99.8, -49.1, 0.0, 50.4, 97.6, 150.2]
    assert model_error(read, model) == pytest.approx(2.4 + 0.78125)
    assert model_error(model, read) == pytest.approx(2.4 + 0.78125)    # a distance: either way


@pytest.mark.parametrize("worst", [0, 6])
def test_model_error_picks_the_worst_in_both_orders(worst):
    # unequal distances 1.7 and 3.1 mV; the larger at the first or at the last comparator
    read = list(IDEAL)
    model = list(IDEAL)
    model[worst] += 3.1
    model[6 - worst] -= 1.7
    assert model_error(read, model) == pytest.approx(3.1 + 0.78125)


def test_model_error_of_a_model_on_the_readings_is_half_a_step():
    assert model_error(IDEAL, IDEAL) == pytest.approx(RAMP_RESOLUTION_MV)


def test_model_error_bounds_the_true_distance_D4():
    # the model exact at the true transitions, each reading within half a step of it: bound <= 1 step
    true = [-151.3, -97.2, -50.1, 3.3, 48.0, 101.9, 149.2]
    read = transitions(converter(true))
    bound = model_error(read, true)
    assert bound == pytest.approx(max(abs(r - t) for r, t in zip(read, true)) + 0.78125)
    assert bound >= 0.0 and bound <= STEP_MV


@pytest.mark.parametrize("read, model", [
    (IDEAL, IDEAL[:6]),
    (IDEAL[:6], IDEAL),
    (IDEAL, IDEAL + [200.0]),
    (IDEAL, IDEAL[:6] + [float("inf")]),
    (IDEAL[:6] + [float("nan")], IDEAL),
    (None, IDEAL),
    (IDEAL, None),
    (IDEAL, "abcdefg"),
])
def test_model_error_rejects_garbled(read, model):
    with pytest.raises(MeasError):
        model_error(read, model)


def test_to_bits():
    assert to_bits([0.01, 1.19, 0.35, 0.85], 1.2).tolist() == [0, 1, 0, 1]
    assert to_bits([[0.0, 1.2], [1.1, 0.2]], 1.2).tolist() == [[0, 1], [1, 0]]
    assert to_bits([0.80, 0.31], 1.08).tolist() == [1, 0]


@pytest.mark.parametrize("values, vdd", [
    ([0.01, 0.6], 1.2),
    ([0.84], 1.2),           # exactly 0.7 vdd is not above it
    ([0.36], 1.2),           # exactly 0.3 vdd is not below it
    ([0.80], 1.32),          # a 1 at 1.08 V is undecided at 1.32 V
    ([float("nan")], 1.2),
])
def test_to_bits_undecided_raises(values, vdd):
    with pytest.raises(MeasError, match="undecided"):
        to_bits(values, vdd)


@pytest.mark.parametrize("values, vdd", [([], 1.2), ([0.0], 0.0), ([0.0], -1.2), ("high", 1.2),
                                         (np.zeros((2, 2, 2)), 1.2)])
def test_to_bits_garbled_raises(values, vdd):
    with pytest.raises(MeasError):
        to_bits(values, vdd)


def test_read_wrdata_known_file():
    values = read_wrdata(CASES / "wrdata_two_vectors.txt", 2)
    assert values.shape == (3, 2)
    assert values.tolist() == [[1.19, 0.002], [0.003, 1.2], [1.18, 1.17]]
    assert to_bits(values, 1.2).tolist() == [[1, 0], [0, 1], [1, 1]]


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", "line 2"),
    ("wrdata_missing_column.txt", "line 2 .row 1. has 3 columns"),
    ("wrdata_header.txt", "wr_vecnames"),
    ("wrdata_time_mismatch.txt", "line 3"),
    ("wrdata_blank_line.txt", "line 3 .row 2. is blank"),
    ("wrdata_time_not_rising.txt", "does not rise"),
    ("no_such_file.txt", "does not exist"),
])
def test_read_wrdata_bad_files_raise(name, message):
    with pytest.raises(MeasError, match=message):
        read_wrdata(CASES / name, 2)


def test_read_wrdata_wrong_vector_count_raises():
    with pytest.raises(MeasError, match="need 20"):
        read_wrdata(CASES / "wrdata_two_vectors.txt", 10)
    with pytest.raises(MeasError):
        read_wrdata(CASES / "wrdata_two_vectors.txt", 0)


def test_undecided_level_in_a_file_names_row_and_column():
    values = read_wrdata(CASES / "wrdata_undecided.txt", 2)
    with pytest.raises(MeasError, match="0.61 V at row 2, column 1"):
        to_bits(values, 1.2)
    with pytest.raises(MeasError, match="row 2, column THERM1"):
        to_bits(values, 1.2, columns=["THERM0", "THERM1"])


def test_searched_error_is_the_distance_plus_half_the_last_step():
    from meas.ramp import searched_error
    model = [(k - 3) * 50.0 for k in range(7)]
    whole = list(model)
    whole[6] += 2.4
    assert searched_error(whole, model, 0.125) == pytest.approx(2.4625)
    with pytest.raises(MeasError):
        searched_error(whole, model, 0)
    with pytest.raises(MeasError):
        searched_error(whole[:6], model, 0.125)
