"""Trim on mismatched dies (meas.trim, benches/trim_summary.py): a die's record read back and
checked, the summary over a corner's dies with known answers, the worst picked in either order,
and missing or garbled records failing."""
import json
import pathlib
import sys

import pytest

from meas import MeasError, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_summary  # noqa: E402

CODES = range(-8, 8)


def record(seed, shifts, corner="fast", codes=None):
    """A die's record as benches/trim_mismatch.py writes it: comparator k's curve is its ideal
    plus shifts[k] - 8 C mV (steps of 8 mV), and its code is the nearest (or codes[k])."""
    comps = {}
    for k, cell in enumerate(trim.CELLS):
        ideal = trim.IDEAL_MV[cell]
        t = {c: ideal + shifts[k] - 8.0 * c for c in CODES}
        nearest = min(CODES, key=lambda c: (abs(t[c] - ideal), abs(c), c))
        code = nearest if codes is None else codes[k]
        comps[cell] = {"code": code, "nearest_code": nearest, "code_margin": trim.code_margin(code),
                       "trimmed_error_mv": t[code] - ideal, "untrimmed_error_mv": t[0] - ideal,
                       "thresholds_mv": {str(c): v for c, v in t.items()}}
    return {"seed": seed, "corner": corner, "reading_mv": 0.25, "comparators": comps}


def write_run(tmp_path, records, corner="fast"):
    base = tmp_path / "out" / "spec" / "trim_mismatch"
    for n, rec in enumerate(records, 1):
        d = base / f"{corner}_sample_{n}"
        d.mkdir(parents=True)
        if rec is not None:
            (d / "trim_mismatch.json").write_text(json.dumps(rec))
    return tmp_path / "out"


def test_code_margin_known_answers():
    assert [trim.code_margin(c) for c in (-8, -7, -1, 0, 6, 7)] == [0, 1, 7, 7, 1, 0]
    for bad in (-9, 8, 1.0, True):
        with pytest.raises(MeasError):
            trim.code_margin(bad)


def test_read_die_known_answer(tmp_path):
    # cmp_m150 shifted +30 mV: t(C) - ideal = 30 - 8 C, nearest code +4 (-2 mV), untrimmed +30
    p = tmp_path / "d.json"
    p.write_text(json.dumps(record(7, [30, 0, 0, 0, 0, 0, -61])))
    die = trim.read_die(p)
    assert die.seed == 7 and die.corner == "fast" and die.reading_mv == 0.25
    m150 = die.comparators["cmp_m150"]
    assert (m150.code, m150.nearest_code, m150.code_margin) == (4, 4, 3)
    assert m150.trimmed_error_mv == pytest.approx(-2.0)
    assert m150.untrimmed_error_mv == pytest.approx(30.0)
    # cmp_p150 shifted -61: -61 - 8 C, nearest -8 (+3 mV), no margin left; the die's worst
    p150 = die.comparators["cmp_p150"]
    assert (p150.code, p150.code_margin) == (-8, 0)
    assert die.worst == ("cmp_p150", pytest.approx(3.0))


def test_die_worst_is_the_largest_in_size_in_either_order():
    c = trim.Comparator
    a = {cell: c(0, 0, 7, 1.0, 1.0) for cell in trim.CELLS}
    b = dict(a)
    a["cmp_m100"] = c(0, 0, 7, -5.0, 0.0)
    a["cmp_p100"] = c(0, 0, 7, +4.0, 0.0)
    b["cmp_m100"] = c(0, 0, 7, +4.0, 0.0)
    b["cmp_p100"] = c(0, 0, 7, -5.0, 0.0)
    assert trim.Die(1, "fast", 0.25, a).worst == ("cmp_m100", -5.0)
    assert trim.Die(1, "fast", 0.25, b).worst == ("cmp_p100", -5.0)


def test_summary_known_answer(tmp_path):
    # three dies, t(C) - ideal = shift - 8 C: cmp_z0 at +1 (code 0), +3.5 (code +4, die 2, its
    # worst) and -3 (code 0); cmp_m50 at -70 reaches code -8 (-6 mV, no margin) on die 3, the
    # worst die; cmp_m100 at +10 takes code +1 (+2 mV)
    recs = [record(1, [0, 0, 0, 1, 0, 0, 0]),
            record(2, [0, 10, 0, 35.5, 0, 0, 0]),
            record(3, [0, 0, -70, -3, 0, 0, 0])]
    out = write_run(tmp_path, recs)
    s = trim.summarize(trim.find_dies(out, "fast"), 12.5)
    assert s.dies == 3 and s.corner == "fast"
    z0 = s.cells["cmp_z0"]
    assert (z0.worst_seed, z0.worst_error_mv) == (2, pytest.approx(3.5))
    assert (z0.code_min, z0.code_max, z0.margin_min, z0.margin_seed) == (0, 4, 3, 2)
    assert (z0.untrimmed_min_mv, z0.untrimmed_max_mv) == (-3.0, 35.5)
    m50 = s.cells["cmp_m50"]
    assert (m50.code_min, m50.code_max, m50.margin_min, m50.margin_seed) == (-8, 0, 0, 3)
    assert (m50.worst_seed, m50.worst_error_mv) == (3, pytest.approx(-6.0))
    assert s.cells["cmp_m100"].code_max == 1
    assert all(c.within == 3 for c in s.cells.values())
    assert s.worst_die == (3, "cmp_m50", pytest.approx(-6.0))


def test_summary_picks_the_worst_in_either_order(tmp_path):
    def die(seed, err_m100, margin_code):
        comps = {cell: trim.Comparator(0, 0, 7, 0.5, 0.0) for cell in trim.CELLS}
        comps["cmp_m100"] = trim.Comparator(margin_code, margin_code,
                                            trim.code_margin(margin_code), err_m100, err_m100)
        return trim.Die(seed, "slow", 0.25, comps)
    a, b = die(4, -6.0, -6), die(9, +7.0, 6)
    for order in ([a, b], [b, a]):
        s = trim.summarize(order, 12.5)
        c = s.cells["cmp_m100"]
        assert (c.worst_seed, c.worst_error_mv) == (9, 7.0)
        assert (c.margin_min, c.margin_seed) == (1, 9)
        assert (c.code_min, c.code_max) == (-6, 6)
        assert s.worst_die == (9, "cmp_m100", 7.0)


def test_summary_ties_keep_the_lower_seed():
    def die(seed):
        return trim.Die(seed, "fast", 0.25, {cell: trim.Comparator(0, 0, 7, 3.0, seed)
                                              for cell in trim.CELLS})
    for order in ([die(5), die(2)], [die(2), die(5)]):
        s = trim.summarize(order, 12.5)
        assert s.worst_die[0] == 2 and s.cells["cmp_z0"].worst_seed == 2


def test_summary_counts_dies_outside_the_limit():
    comps = {cell: trim.Comparator(0, 0, 7, 3.0, 0.0) for cell in trim.CELLS}
    bad = dict(comps, cmp_p50=trim.Comparator(0, 0, 7, -12.6, 1.0))
    s = trim.summarize([trim.Die(1, "fast", 0.25, comps), trim.Die(2, "fast", 0.25, bad)], 12.5)
    assert s.cells["cmp_p50"].within == 1 and s.cells["cmp_z0"].within == 2


def test_correlation_sees_comparators_that_share_their_draw():
    def die(seed, u):
        return trim.Die(seed, "fast", 0.25, {cell: trim.Comparator(0, 0, 7, 0.0, u[k])
                                              for k, cell in enumerate(trim.CELLS)})
    same = [die(s, [s * 1.0] * 7) for s in range(1, 5)]
    assert trim.summarize(same, 12.5).correlation[0] == pytest.approx(1.0)
    assert trim.summarize(same[:2], 12.5).correlation is None
    with pytest.raises(MeasError, match="no mismatch"):
        trim.summarize([die(s, [1.0] * 7) for s in range(1, 5)], 12.5)


@pytest.mark.parametrize("garble", [
    lambda r: r.pop("seed"),
    lambda r: r.update(seed="7"),
    lambda r: r.update(reading_mv=0),
    lambda r: r["comparators"].pop("cmp_z0"),
    lambda r: r["comparators"]["cmp_z0"].update(code=9),
    lambda r: r["comparators"]["cmp_z0"].update(code_margin=3),
    lambda r: r["comparators"]["cmp_z0"].update(trimmed_error_mv=5.0),
    lambda r: r["comparators"]["cmp_z0"].update(nearest_code=2),
    lambda r: r["comparators"]["cmp_z0"]["thresholds_mv"].pop("7"),
    lambda r: r["comparators"]["cmp_z0"]["thresholds_mv"].update({"3": "x"}),
])
def test_garbled_record_fails(tmp_path, garble):
    rec = record(1, [0, 0, 0, 1, 0, 0, 0])
    garble(rec)
    p = tmp_path / "d.json"
    p.write_text(json.dumps(rec))
    with pytest.raises(MeasError):
        trim.read_die(p)


def test_missing_or_unreadable_records_fail(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        trim.read_die(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(MeasError, match="not JSON"):
        trim.read_die(tmp_path / "bad.json")
    with pytest.raises(MeasError, match="no such folder"):
        trim.find_dies(tmp_path / "nothing", "fast")
    # a sample folder whose run left no record (a failed die) fails the summary
    out = write_run(tmp_path, [record(1, [0] * 7), None])
    with pytest.raises(MeasError, match="no such file"):
        trim.find_dies(out, "fast")
    with pytest.raises(MeasError, match="no sample of corner slow"):
        trim.find_dies(out, "slow")
    with pytest.raises(MeasError, match="no dies"):
        trim.summarize([], 12.5)


def test_summary_refuses_mixed_corners_and_repeated_seeds():
    comps = {cell: trim.Comparator(0, 0, 7, 0.0, 0.0) for cell in trim.CELLS}
    with pytest.raises(MeasError, match="corners"):
        trim.summarize([trim.Die(1, "fast", 0.25, comps), trim.Die(2, "slow", 0.25, comps)], 12.5)
    with pytest.raises(MeasError, match="twice"):
        trim.summarize([trim.Die(1, "fast", 0.25, comps), trim.Die(1, "fast", 0.25, comps)], 12.5)


def test_summary_script(tmp_path, capsys):
    out = write_run(tmp_path, [record(1, [0, 0, 0, 1, 0, 0, 0]), record(2, [3, 0, 0, 0, 0, 0, 0]),
                               record(3, [0, 0, 0, 0, 0, 2, 0])])
    assert trim_summary.main([str(out), "--corner", "fast", "--dies", "3"]) == 0
    text = capsys.readouterr().out
    assert "corner fast: 3 dies" in text and "worst die: seed 2" in text
    assert trim_summary.main([str(out), "--corner", "fast", "--dies", "40"]) == 1
    assert "3 dies of corner fast, 40 expected" in capsys.readouterr().err
