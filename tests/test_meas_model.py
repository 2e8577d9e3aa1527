"""The model's files (meas.model): parameters written and read back, the search's answer, the
model's conversions and the transitions read off a fine staircase; garbled inputs fail."""
import pytest

from meas import MeasError
from meas import model

CURVE = {c: 10.0 - 8.0 * c for c in range(-8, 8)}
TIMING = {"aperture_ps": 40.0, "delay_rise_ns": 0.6, "delay_fall_ns": 0.59}


def test_params_round_trip(tmp_path):
    p = tmp_path / "p.txt"
    model.write_params(p, {k: CURVE for k in range(7)}, {k: TIMING for k in range(7)}, "tt\nblock runs")
    got = model.read_params(p)
    assert got[3][0] == 40.0 and got[3][1] == pytest.approx(600.0) and got[6][3][-8] == 74.0
    assert p.read_text().startswith("# tt\n# block runs\n")


def test_params_missing_code_fails(tmp_path):
    short = {c: v for c, v in CURVE.items() if c != 7}
    with pytest.raises(MeasError, match="codes"):
        model.write_params(tmp_path / "p.txt", {k: short for k in range(7)},
                           {k: TIMING for k in range(7)}, "x")


def test_params_file_missing_comparator_fails(tmp_path):
    p = tmp_path / "p.txt"
    model.write_params(p, {k: CURVE for k in range(7)}, {k: TIMING for k in range(7)}, "x")
    p.write_text("\n".join(p.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasError, match="6 comparators"):
        model.read_params(p)


def test_search_result():
    assert model.search_result("x\ncodes -3 -1 -1 0 0 1 7\nconversions 1032\n") == \
        ([-3, -1, -1, 0, 0, 1, 7], 1032)


@pytest.mark.parametrize("text", ["codes 1 2 3\nconversions 10\n",
                                  "codes -3 -1 -1 0 0 1 9\nconversions 10\n",
                                  "codes -3 -1 -1 0 0 1 1\n",
                                  "codes -3 -1 -1 0 0 1 1\nconversions ten\n",
                                  "codes -3 -1 -1 0 0 1 1\ncodes -3 -1 -1 0 0 1 1\nconversions 9\n"])
def test_search_result_garbled_fails(text):
    with pytest.raises(MeasError):
        model.search_result(text)


def record(tmp_path, lines):
    p = tmp_path / "r.txt"
    p.write_text("".join(f"{ln}\n" for ln in lines))
    return p


def test_fine_transitions(tmp_path):
    # THERM0 turns on between -100.05 and -100.00 mV, THERM6 between 0.05 and 0.10
    lines = []
    for n, v in enumerate([-100050, -100000, 50, 100]):
        bits = [1 if v > t else 0 for t in (-100020, -90000, -80000, -70000, -60000, -50000, 70)]
        lines.append(f"{n} {v} {''.join(str(b) for b in reversed(bits))} {sum(bits)}")
    vin, therm, codes = model.read_record(record(tmp_path, lines), 4)
    got = model.fine_transitions(vin, therm)
    assert got[0] == pytest.approx(-100.025) and got[6] == pytest.approx(0.075)
    assert codes == [0, 1, 6, 7]


def test_record_code_disagreeing_with_therm_fails(tmp_path):
    with pytest.raises(MeasError, match="number of ones"):
        model.read_record(record(tmp_path, ["0 5 0000011 3"]), 1)


def test_record_short_fails(tmp_path):
    with pytest.raises(MeasError, match="expected"):
        model.read_record(record(tmp_path, ["0 5 0000011 2"]), 2)


def test_transition_missing_or_bubbled_fails():
    with pytest.raises(MeasError, match="never changes"):
        model.fine_transitions([1, 2], [[0] * 7, [0] + [1] * 6])
    with pytest.raises(MeasError, match="zeros then ones"):
        model.fine_transitions([1, 2, 3], [[0] * 7, [1] * 7, [0] + [1] * 6])


def test_partial_model_record(tmp_path):
    lines = ["0 -1000 x0xxxxx x", "1 0 x1xxxxx x"]
    vin, therm, codes = model.read_record(record(tmp_path, lines), 2, modelled=[5])
    assert codes == [None, None]
    got = model.fine_transitions(vin, therm, modelled=[5])
    assert got[5] == pytest.approx(-0.5) and got[0] is None


def test_partial_model_with_a_known_bit_elsewhere_fails(tmp_path):
    with pytest.raises(MeasError, match="THERM0"):
        model.read_record(record(tmp_path, ["0 -1000 x0xxxx0 x"]), 1, modelled=[5])
