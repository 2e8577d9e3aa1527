"""meas.probes: the closed-loop threshold search's bookkeeping (findings R2)."""

from pathlib import Path

import pytest

from meas import MeasError, NoCrossing
from meas.probes import SPAN_MV, STEPS, parse_probes, threshold

CASES = Path(__file__).parent / "cases"
STEP = 2 * SPAN_MV / 2 ** STEPS     # 0.15625 mV


def search(ideal, true_mv, steps=STEPS, span=SPAN_MV):
    """What a deck probes for a comparator whose threshold is true_mv: list[(vin_mv, decision)]."""
    lo, hi = ideal - span, ideal + span
    out = []
    for _ in range(steps):
        vin = 0.5 * (lo + hi)
        dec = vin > true_mv
        out.append((vin, dec))
        if dec:
            hi = vin
        else:
            lo = vin
    return out


def deck_text(comp, code, ideal, true_mv, vdd=1.2):
    """The deck's printed lines, numbers in ngspice's echo format (6 significant digits)."""
    lines = ["Circuit: bench", "Note: a line that is not a probe"]
    for vin, dec in search(ideal, true_mv):
        q = 0.98 * vdd if dec else 0.01 * vdd
        lines.append("probe %g %g %g %g %g" % (comp, code, vin, q, vdd))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("ideal", [-150.0, 0.0, 150.0])
@pytest.mark.parametrize("offset", [-140.0, -53.7, -4.0, 0.01, 37.3, 140.0])
def test_known_threshold_found(ideal, offset):
    true = ideal + offset
    found = threshold(search(ideal, true), ideal)
    assert abs(found - true) < 0.2
    assert abs(found - true) <= STEP / 2 + 1e-9   # the bisection's own resolution


def test_threshold_at_ideal_plus_140_found_R2():
    # cmp_p150: ideal +150 mV, threshold at +290 mV, far outside a +-150 mV search
    found = threshold(search(150.0, 290.0), 150.0)
    assert found == pytest.approx(290.0, abs=0.2)


def test_threshold_near_but_inside_the_end_found():
    found = threshold(search(0.0, 319.7), 0.0)
    assert found == pytest.approx(319.7, abs=STEP / 2)


def test_threshold_161_mv_off_found():
    # ff 1.08 V 105 C: cmp_m150 at code +7 lies about 161 mV below its ideal, outside +-160 mV
    found = threshold(search(-150.0, -311.4), -150.0)
    assert found == pytest.approx(-311.4, abs=STEP / 2)


@pytest.mark.parametrize("true", [330.0, 320.5, 319.95, -319.95, -325.0, -800.0])
def test_threshold_outside_window_raises_nocrossing_R2(true):
    with pytest.raises(NoCrossing):
        threshold(search(0.0, true), 0.0)


def test_nocrossing_window_follows_ideal():
    # +250 mV lies outside [-420, +220] (ideal -100 mV) and inside [-320, +320] (ideal 0)
    with pytest.raises(NoCrossing):
        threshold(search(-100.0, 250.0), -100.0)
    assert threshold(search(0.0, 250.0), 0.0) == pytest.approx(250.0, abs=0.2)


def test_wrong_midpoint_raises():
    probes = search(50.0, 61.2)
    vin, dec = probes[4]
    probes[4] = (vin + 0.01, dec)
    with pytest.raises(MeasError, match="probe 5"):
        threshold(probes, 50.0)


def test_deck_with_swapped_update_rule_raises():
    # a deck that sets lo on a 1 (sign swapped) puts its second probe at +160 instead of -160
    lo, hi = -SPAN_MV, SPAN_MV
    probes = []
    for _ in range(STEPS):
        vin = 0.5 * (lo + hi)
        dec = vin > -30.0
        probes.append((vin, dec))
        if dec:
            lo = vin
        else:
            hi = vin
    with pytest.raises(MeasError, match="probe 2"):
        threshold(probes, 0.0)


def test_wrong_window_centre_raises():
    with pytest.raises(MeasError, match="probe 1"):
        threshold(search(100.0, 90.0), 50.0)


@pytest.mark.parametrize("count", [0, STEPS - 1, STEPS + 1])
def test_wrong_count_raises(count):
    probes = search(0.0, 12.0, steps=count) if count else []
    with pytest.raises(MeasError, match="probes given"):
        threshold(probes, 0.0)


def test_case_file_parses_and_finds_known_threshold():
    found = parse_probes((CASES / "probes_cmp_p150_code0.log").read_text())
    assert list(found) == [(6, 0)]
    series = found[(6, 0)]
    assert len(series) == STEPS
    assert series[0] == (150.0, True)
    assert series[1] == (-10.0, False)
    # made from a comparator at 146.3 mV; the bisection ends at 146.328125 mV
    assert threshold(series, 150.0) == pytest.approx(146.328125, abs=1e-9)


def test_parse_keeps_searches_apart_and_in_order():
    text = deck_text(0, -8, -150.0, -101.1) + deck_text(0, 7, -150.0, -205.4) + "probe 3 -1 0 0 1.2\n"
    found = parse_probes(text)
    assert set(found) == {(0, -8), (0, 7), (3, -1)}
    assert threshold(found[(0, -8)], -150.0) == pytest.approx(-101.1, abs=0.2)
    assert threshold(found[(0, 7)], -150.0) == pytest.approx(-205.4, abs=0.2)
    assert found[(3, -1)] == [(0.0, False)]


def test_parse_reads_integers_printed_as_floats():
    found = parse_probes("probe 6.000000e+00 -3.000000e+00 1.5e+02 1.19 1.2\n")
    assert found == {(6, -3): [(150.0, True)]}


@pytest.mark.parametrize("q, vdd, expected", [
    (0.80, 1.08, True),     # 0.80 > 0.7 * 1.08 = 0.756
    (0.31, 1.08, False),    # 0.31 < 0.3 * 1.08 = 0.324
    (0.95, 1.32, True),     # 0.95 > 0.924
    (0.35, 1.32, False),    # 0.35 < 0.396
])
def test_decision_follows_vdd(q, vdd, expected):
    assert parse_probes(f"probe 6 0 150 {q} {vdd}\n")[(6, 0)] == [(150.0, expected)]


@pytest.mark.parametrize("line", [
    "probe 6 0 150 0.6 1.2",            # undecided, mid-rail
    "probe 6 0 150 0.37 1.2",           # just above 0.3 vdd
    "probe 6 0 150 0.84 1.2",           # exactly 0.7 vdd is not above it
    "probe 6 0 150 0.80 1.32",          # decided at 1.08 V, undecided at 1.32 V
])
def test_undecided_level_raises(line):
    with pytest.raises(MeasError, match="undecided"):
        parse_probes(line + "\n")


@pytest.mark.parametrize("line", [
    "probe 6 0 abc 1.2 1.2",
    "probe 6 0 150 1.2",
    "probe 6 0 150 1.2 1.2 7",
    "probe 7 0 150 1.2 1.2",
    "probe -1 0 150 1.2 1.2",
    "probe 6 8 150 1.2 1.2",
    "probe 6 -9 150 1.2 1.2",
    "probe 6 1.5 150 1.2 1.2",
    "probe 6 0 nan 1.2 1.2",
    "probe 6 0 150 1.2 0",
    "probe 6 0 150 1.2 -1.2",
    "probe ",
])
def test_garbled_probe_line_raises(line):
    with pytest.raises(MeasError):
        parse_probes("Circuit: bench\n" + line + "\nprobe 6 0 150 1.2 1.2\n")


@pytest.mark.parametrize("text", ["", "\n\n", "Circuit: bench\nprobes: none\n  probe 6 0 150 1.2 1.2\n"])
def test_no_probe_line_raises(text):
    with pytest.raises(MeasError, match="no probe line"):
        parse_probes(text)


def test_parse_rejects_non_text():
    with pytest.raises(MeasError):
        parse_probes(None)


def test_threshold_rejects_bad_arguments():
    good = search(0.0, 1.0)
    with pytest.raises(MeasError):
        threshold(good, float("nan"))
    with pytest.raises(MeasError):
        threshold(good, 0.0, span_mv=0.0)
    with pytest.raises(MeasError):
        threshold(good, 0.0, steps=0)
    with pytest.raises(MeasError):
        threshold([(0.0, "yes")] + good[1:], 0.0)
    with pytest.raises(MeasError):
        threshold(None, 0.0)


def _windowed(lo, hi, steps, true_mv):
    """What a deck probes in the window lo..hi for a threshold at true_mv."""
    out = []
    for _ in range(steps):
        vin = 0.5 * (lo + hi)
        dec = vin > true_mv
        out.append((vin, dec))
        lo, hi = (lo, vin) if dec else (vin, hi)
    return out


def test_parse_windows_in_order_with_repeats():
    from meas.probes import parse_windows
    text = ("window 6 0 -106 406 11\nprobe 6 0 150 0.0 1.2\nwindow 6 1 134.5 166.5 7\n"
            "window 6 2 120 128 5\nwindow 6 2 112.5 144.5 7\n")
    got = parse_windows(text)
    assert list(got) == [(6, 0), (6, 1), (6, 2)]
    assert got[(6, 2)] == [(120.0, 128.0, 5), (112.5, 144.5, 7)]


@pytest.mark.parametrize("bad", ["window 6 0 -106 406\n", "window 6 0 10 5 7\n", "window 9 0 1 2 3\n",
                                 "window 6 0 a 2 3\n", "no windows here\n", "window 6 0 1 2 2.5\n"])
def test_parse_windows_garbled_raises(bad):
    from meas.probes import parse_windows
    with pytest.raises(MeasError):
        parse_windows(bad)


def test_threshold_in_windows_known_answers():
    from meas.probes import threshold_in_windows
    one = _windowed(120.0, 128.0, 5, 123.3)
    assert threshold_in_windows(one, [(120.0, 128.0, 5)]) == pytest.approx(123.3, abs=0.125)
    # the first window misses (the threshold lies 3 mV below it): searched again in a wider one
    miss = _windowed(120.0, 128.0, 5, 117.0) + _windowed(112.5, 144.5, 7, 117.0)
    got = threshold_in_windows(miss, [(120.0, 128.0, 5), (112.5, 144.5, 7)])
    assert got == pytest.approx(117.0, abs=0.125)


def test_threshold_in_windows_inconsistent_raises():
    from meas.probes import threshold_in_windows
    # the first window held the threshold, yet the deck searched again
    twice = _windowed(120.0, 128.0, 5, 123.3) + _windowed(112.5, 144.5, 7, 123.3)
    with pytest.raises(MeasError, match="searched again"):
        threshold_in_windows(twice, [(120.0, 128.0, 5), (112.5, 144.5, 7)])
    with pytest.raises(MeasError, match="probes given"):
        threshold_in_windows(_windowed(120.0, 128.0, 4, 123.3), [(120.0, 128.0, 5)])
    # the last window misses too: no crossing, no figure
    with pytest.raises(NoCrossing):
        threshold_in_windows(_windowed(120.0, 128.0, 5, 160.0) + _windowed(112.5, 144.5, 7, 160.0),
                             [(120.0, 128.0, 5), (112.5, 144.5, 7)])
