"""The resolve_od post script's own code (benches/resolve_od_post.py): labels and the deck's
'timed' lines, with known answers and garbled input."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import resolve_od_post as post  # noqa: E402
from meas import MeasError  # noqa: E402


def _log(pairs):
    """'timed' lines as the deck prints them, with ngspice's other chatter around them."""
    lines = ["Reference value :  1.00000e-09", "probe 6 up 150 1.08 1.08"]
    for sgn, od, n in pairs:
        lines += ["", f"timed {sgn} {od:g} {n} 129.5"]
    return "\n".join(lines) + "\n"


FULL = [(s, od, 40 + 2 * i + (0 if s == 1 else 1))
        for i, od in enumerate(post.OVERDRIVES_MV) for s in (1, -1)]


def test_labels():
    assert post.label(0.5) == "0p5"
    assert post.label(2.0) == "2"
    assert post.label(20) == "20"


def test_timed_lines_map_sign_to_direction():
    got = post.timed_conversions(_log(FULL))
    assert got[("rise", 0.5)] == 40
    assert got[("fall", 0.5)] == 41
    assert got[("rise", 20.0)] == 50
    assert got[("fall", 20.0)] == 51
    assert len(got) == 12


def test_missing_or_repeated_timed_lines_fail():
    with pytest.raises(MeasError):
        post.timed_conversions(_log(FULL[:-1]))
    with pytest.raises(MeasError):
        post.timed_conversions(_log(FULL + [FULL[0]]))
    with pytest.raises(MeasError):
        post.timed_conversions("")
    with pytest.raises(MeasError):      # an overdrive the deck does not time
        post.timed_conversions(_log(FULL[:-1] + [(-1, 30.0, 51)]))
