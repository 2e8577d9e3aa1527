"""The supply bench's own code (benches/supply.py) and argelsim's supply override, with known
answers."""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import argelsim as sim  # noqa: E402
import supply  # noqa: E402
from meas import MeasError  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "vdd": 1.2}


def test_no_vdd_gives_the_deck_as_before():
    # the keyword is additive: without it (or with None) the deck is byte for byte the same
    for k in (0, 6):
        before = sim.block_deck(k, [0, 1, 2], ENV)
        assert sim.block_deck(k, [0, 1, 2], ENV, vdd=None) == before
        assert "VDD vdd 0 {vdd}" in before
        assert sim.search(k, [3], ENV, "f", vdd=None)[0] == sim.block_deck(k, [3], ENV)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_vdd_override_reaches_supply_clock_trim_pins_and_decision(vdd):
    deck = sim.block_deck(6, [3], ENV, vdd=vdd)
    assert "{vdd}" not in deck
    assert re.search(rf"^VDD vdd 0 {vdd:.4f}$", deck, re.M)
    assert re.search(rf"^VCK ckin 0 pulse\(0 {vdd:.4f} ", deck, re.M)
    assert re.search(rf"^set vdd = {vdd}$", deck, re.M)
    # code +3 = 0011: T0 and T1 high, so their inverters' inputs sit low; T2, T3 low: at vdd
    levels = dict(re.findall(r"^Vdtt(\d) dtt\d 0 dc (\S+)$", deck, re.M))
    assert levels == {"0": "0.0000", "1": "0.0000", "2": f"{vdd:.4f}", "3": f"{vdd:.4f}"}
    # probes print the overridden supply (read by meas.probes for the decision level)
    assert re.search(rf"^echo probe 6 3 \$&vmv \$&qv {vdd}$", deck, re.M)
    # the common mode does not follow the supply
    assert "VP inp_s 0 dc 0.8" in deck


def test_vdd_out_of_range_fails():
    for bad in (0.0, 12.0):
        with pytest.raises(sim.BenchError):
            sim.block_deck(6, [0], ENV, vdd=bad)


def test_fuse_codes_runs_the_trim_search_on_the_model(tmp_path):
    # straight curves t(C) = ideal + 20 - 10 C mV: the nearest code is C = +2 for every comparator;
    # comparator 3's ideal - 36 - 10 C lies 4 mV from ideal at C = -4 and 6 mV at -3
    curves = {k: {c: sim.IDEAL_MV[k] + 20.0 - 10.0 * c for c in range(-8, 8)} for k in range(7)}
    curves[3] = {c: sim.IDEAL_MV[3] - 36.0 - 10.0 * c for c in range(-8, 8)}
    params = {k: {"aperture_ps": 40.0, "delay_rise_ns": 0.6, "delay_fall_ns": 0.6} for k in range(7)}
    env = {"SIGNOFF_CORNER": "tt", "vdd": 1.2, "SIGNOFF_TEMP": "27"}
    assert supply.fuse_codes(curves, params, env, tmp_path) == [2, 2, 2, -4, 2, 2, 2]


def test_errors_and_worst_in_both_orders():
    e = supply.errors([ideal + d for ideal, d in zip(sim.IDEAL_MV, [1, -2, 3, -4, 5, -6, 7])])
    assert e == pytest.approx([1, -2, 3, -4, 5, -6, 7])
    a = {"x": [1, 2, 3, 4, 5, 6, -9.5], "y": [0, 0, 9.0, 0, 0, 0, 0]}
    assert supply.worst(a) == (-9.5, 6, "x")
    b = {"y": [0, 0, 9.0, 0, 0, 0, 0], "x": [1, 2, 3, 4, 5, 6, -9.5]}
    assert supply.worst(b) == (-9.5, 6, "x")
    c = {"y": [0, 0, 0, 0, 0, 0, 0], "x": [0, 10.0, 0, 0, 0, 0, 0]}
    assert supply.worst(c) == (10.0, 1, "x")


def test_garbled_tables_fail():
    with pytest.raises(MeasError):
        supply.errors([1.0] * 6)
    with pytest.raises(MeasError):
        supply.worst({})
    with pytest.raises(MeasError):
        supply.worst({"x": [1.0] * 8})


def test_conditions_cover_supply_and_temperature_extremes():
    got = {(v, t) for _, v, t in supply.CONDITIONS}
    assert {(1.08, 27.0), (1.32, 27.0), (1.2, -40.0), (1.2, 105.0)} <= got
    assert (supply.TRIM_VDD, supply.TRIM_TEMP) not in got
    assert supply.WORKERS <= 3


def test_gain_fit_separates_offset_and_scale():
    t = [-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0]
    off, scale, res = supply.gain_fit(t, [2.0 + 0.1 * x for x in t])
    assert off == pytest.approx(2.0)
    assert scale == pytest.approx(0.1)
    assert res == pytest.approx(0.0, abs=1e-9)
    # a shrinking full scale has a negative scale; one comparator 3 mV off shows as the residual
    moves = [-0.2 * x for x in t]
    moves[6] += 3.0
    off, scale, res = supply.gain_fit(t, moves)
    # leverage of the end point: 1/7 + 150^2 / 70000, so 3 mV there leaves 3 (1 - 0.464) mV
    assert scale == pytest.approx(-0.2 + 3.0 * 150 / 70000)
    assert res == pytest.approx(3.0 * (1 - 1 / 7 - 150 ** 2 / 70000))
    with pytest.raises(MeasError):
        supply.gain_fit(t[:6], moves[:6])
    with pytest.raises(MeasError):
        supply.gain_fit([5.0] * 7, moves)
