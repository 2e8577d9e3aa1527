"""meas.wiring: the matched lines' wiring capacitance from an extraction (design review F5)."""
import pathlib

import pytest

from meas import MeasError
from meas import wiring

CASE = (pathlib.Path(__file__).resolve().parent / "cases" / "extracted_wiring.spice").read_text()


def test_known_answer():
    got = wiring.balance(CASE)
    o1, o2, c1, c2 = got[("O1", "O2")]
    # O1: 0.2 (CLK) + 1.0 (O2) + 5.3 (VSS); its capacitor to itself is not wiring to another net
    assert (o1, o2) == pytest.approx((6.5, 6.52))
    assert (c1, c2) == pytest.approx((0.2, 0.23))      # two capacitors CLK-O2 add up
    assert got[("X1", "X2")][:2] == pytest.approx((5.0, 5.1))
    assert got[("S1", "S2")][:2] == pytest.approx((16.0, 15.9))   # either order of the nets
    assert wiring.misses(got) == []                    # 0.02 and 0.03 fF apart: within 0.05


@pytest.mark.parametrize("a, b, want", [("o1", "o2", (6.5, 6.62)), ("o2", "o1", (6.59, 6.53))])
def test_unequal_in_both_orders_is_missed(a, b, want):
    text = CASE.replace("Cw4 o1 VSS 5.3e-15", f"Cw4 {a} VSS 5.3e-15").replace(
        "Cw5 o2 VDD 5.29e-15", f"Cw5 {b} VDD 5.39e-15")
    table = wiring.balance(text)
    assert table[("O1", "O2")][:2] == pytest.approx(want)
    bad = wiring.misses(table)
    assert len(bad) == 1 and bad[0].startswith("O1 ") and "against O2" in bad[0]


@pytest.mark.parametrize("first", ["o1", "o2"])
def test_clock_coupling_apart_is_missed_either_way(first):
    text = CASE.replace("Cw0 CLK o1 2e-16", f"Cw0 CLK {first} 3e-16")
    bad = wiring.misses(wiring.balance(text))
    assert any("CLK" in b for b in bad)


def test_merged_netlist_reads_at_nominal_value():
    merged = "\n".join(ln + " m={cap_cpara}" if ln.startswith("Cw") else ln for ln in CASE.splitlines())
    assert wiring.balance(merged) == wiring.balance(CASE)


@pytest.mark.parametrize("bad, says", [
    ("", "no .subckt"),
    ("\n".join(ln for ln in CASE.splitlines() if not ln.startswith("Cw")), "no capacitor"),
    (CASE.replace("Cw1 CLK o2 1.5e-16", "Cw1 CLK o2 1.5x-16"), "not a number"),
    (CASE.replace("Cw1 CLK o2 1.5e-16", "Cw1 CLK 1.5e-16"), "two nets"),
    (CASE.replace("Cw1 CLK o2 1.5e-16", "Cw1 CLK o2 1.5e-6"), "not a wiring capacitance"),
    (CASE.replace("o1b", "q1b"), "no wiring capacitance on O1B"),
])
def test_garbled_or_missing_input_fails(bad, says):
    with pytest.raises(MeasError, match=says):
        wiring.balance(bad)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        wiring.main([str(tmp_path / "cmp_none.spice")])
    assert "cmp_none" in str(stop.value)
