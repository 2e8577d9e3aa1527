"""layout/merge_fingers.py: parallel fingers of an extraction as one device of m copies, its wiring
on the capacitance corner."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers as mf  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "extracted_fingers.spice").read_text()


def devices(text):
    return {ln.split()[0]: ln.split() for ln in text.splitlines()
            if ln.startswith("X") and " sg13_" in ln}


def params(tokens):
    return dict(kv.split("=", 1) for kv in tokens[6:])


def test_two_fingers_one_turned_round_merge_into_m2_with_mean_areas():
    got = devices(mf.merge(CASE))
    assert set(got) == {"X0", "X2", "X3"}
    x0 = got["X0"]
    assert x0[1:6] == ["a", "G", "b", "VSS", "sg13_lv_nmos"]
    p = params(x0)
    assert p["m"] == "2" and p["w"] == "1u" and p["l"] == "0.45u"
    # X1 is written b-first: its as (0.4p, on a) is a drain area here
    assert mf.value(p["ad"]) == pytest.approx((0.2e-12 + 0.4e-12) / 2)
    assert mf.value(p["as"]) == pytest.approx((0.1e-12 + 0.3e-12) / 2)
    assert mf.value(p["pd"]) == pytest.approx((1.5e-6 + 2.1e-6) / 2)
    assert mf.value(p["ps"]) == pytest.approx((0.9e-6 + 1.7e-6) / 2)


def test_another_width_stays_apart_and_other_lines_are_kept():
    out = mf.merge(CASE)
    assert params(devices(out)["X2"])["m"] == "1"
    assert params(devices(out)["X2"])["w"] == "0.5u"
    assert "X4 a b VSS rppd l=2.84u w=0.5u b=0" in out.splitlines()
    assert ".subckt cell A B G VDD VSS" in out and ".ends cell" in out


def test_every_wiring_capacitor_follows_the_capacitance_corner():
    lines = mf.merge(CASE).splitlines()
    assert "Cw0 a b 1.5e-16 m={cap_cpara}" in lines
    assert "Cw1 a VSS 2.25e-15 m={cap_cpara}" in lines
    assert not [ln for ln in lines if ln.startswith("C") and not ln.endswith(" m={cap_cpara}")]


def test_a_device_on_one_net_is_left_out():
    assert "X5" not in devices(mf.merge(CASE))


def test_total_junction_area_is_kept():
    before = sum(mf.value(params(t)["ad"]) + mf.value(params(t)["as"])
                 for t in devices(CASE).values() if len(set(t[1:5])) > 1)
    after = sum(int(params(t)["m"]) * (mf.value(params(t)["ad"]) + mf.value(params(t)["as"]))
                for t in devices(mf.merge(CASE)).values())
    assert after == pytest.approx(before)


@pytest.mark.parametrize("bad, says", [
    ("", "no .subckt"),
    (CASE.replace("w=1u l=0.45u pre_layout=0\nX1", "l=0.45u pre_layout=0\nX1"), "no w"),
    (CASE.replace("ad=0.2p pd=1.5u", "ad=0.2q pd=1.5u", 1), "not a number"),
    (CASE.replace("X3 a G VDD", "+ X3 a G VDD"), "continuation"),
    (CASE.replace("w=0.15u l=0.13u", "w=0.15u ng=2 l=0.13u"), "several fingers"),
    (CASE.replace("Cw0 a b 1.5e-16", "Cw0 a b 1.5e-16 m=2"), "two nets and a value"),
    (CASE.replace("Cw0 a b 1.5e-16", "Cw0 a 1.5e-16"), "two nets and a value"),
    (CASE.replace("Cw0 a b 1.5e-16", "Cw0 a b {1.5e-16}"), "not a number"),
    (CASE.replace("Cw0 a b 1.5e-16", "Cw0 a b 1.5e-6"), "not a wiring capacitance"),
])
def test_garbled_input_fails(bad, says):
    with pytest.raises(mf.MergeError, match=says):
        mf.merge(bad)
