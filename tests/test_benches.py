"""Tests of the benches' own code (deck building), with known answers."""
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import argelsim as sim  # noqa: E402
from meas import ramp  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "vdd": 1.2}


def test_trim_bits_known_codes():
    # u = C + 8 = {~T3, T2, T1, T0}: T3 is the sign bit of the two's-complement code
    assert sim.trim_bits(-8) == (0, 0, 0, 1)
    assert sim.trim_bits(-1) == (1, 1, 1, 1)
    assert sim.trim_bits(0) == (0, 0, 0, 0)
    assert sim.trim_bits(7) == (1, 1, 1, 0)
    assert sim.trim_bits(-3) == (1, 0, 1, 1)
    for bad in (-9, 8):
        with pytest.raises(sim.BenchError):
            sim.trim_bits(bad)


def test_search_deck_sets_the_same_pins_as_trim_bits():
    # the block deck computes the trim levels in ngspice's control language; the same formulas
    # must give trim_bits for every code
    deck = sim.block_deck(6, list(range(-8, 8)), ENV)
    forms = dict(re.findall(r"let (b\d) = \((.*)\)\*\$vdd", deck))
    assert sorted(forms) == ["b0", "b1", "b2", "b3"]
    for c in range(-8, 8):
        u = c + 8
        got = tuple(int(eval(forms[f"b{b}"], {"floor": math.floor, "u": u})) for b in range(4))
        assert got == sim.trim_bits(c), c


def test_search_deck_window_and_units():
    deck = sim.block_deck(0, [0], ENV)
    # interval of +-2048 units of 640/2**12 mV = +-320 mV about comparator 0's ideal, -150 mV
    assert "set lo = -2048" in deck and "set hi = 2048" in deck
    assert f"let vmv = -150.0 + $m*{sim.SEARCH_UNIT_MV}" in deck
    assert sim.SEARCH_UNIT_MV == pytest.approx(0.15625)
    assert sim.SEARCH_UNIT_MV * 2048 == pytest.approx(320.0)
    assert "cmp_m150" in deck and "repeat 12" in deck


def _pwl_points(deck, name):
    m = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", deck, re.M)
    vals = m.group(1).split()
    t = [float(x.rstrip("n")) for x in vals[0::2]]
    v = [float(x) for x in vals[1::2]]
    return t, v


def test_ramp_deck_input_settled_at_each_rising_edge():
    steps = [ramp.step_mv(i) for i in range(40, 44)]
    deck = sim.ramp_deck([0] * 7, ENV, steps, warm_mv=ramp.step_mv(39))
    tp, vp = _pwl_points(deck, "VSP")
    tn, vn = _pwl_points(deck, "VSN")
    import numpy as np
    for i in range(-sim.RAMP_WARMUP, len(steps)):
        edge = sim.ramp_edge_ns(i)
        want = steps[i] if i >= 0 else ramp.step_mv(39)
        vd = (np.interp(edge, tp, vp) - np.interp(edge, tn, vn)) * 1e3
        assert vd == pytest.approx(want, abs=1e-3), i
        # it holds through the evaluation (CLK high, 2.5 ns); the next step arrives in precharge
        late = edge + 2.5
        vd_late = (np.interp(late, tp, vp) - np.interp(late, tn, vn)) * 1e3
        assert vd_late == pytest.approx(want, abs=1e-3), i
        if i + 1 < len(steps):
            nxt = edge + sim.PERIOD_NS - 0.1
            vd_next = (np.interp(nxt, tp, vp) - np.interp(nxt, tn, vn)) * 1e3
            want_next = steps[i + 1] if i + 1 >= 0 else ramp.step_mv(39)
            assert vd_next == pytest.approx(want_next, abs=1e-3), i


def test_ramp_sample_times_fall_before_the_next_edge():
    times = sim.ramp_sample_times_s(3)
    for i, t in enumerate(times):
        assert sim.ramp_edge_ns(i) * 1e-9 < t < sim.ramp_edge_ns(i + 1) * 1e-9


def test_missing_signoff_environment_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
              "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(sim.BenchError):
        sim.signoff_env()



def _walk(curve, ideal):
    """Replays drift's walk on a made-up curve; returns the codes searched and the code picked."""
    import drift
    known, c, searched = {}, 0, []
    while c is not None:
        known[c] = curve[c]
        searched.append(c)
        c = drift.next_code(known, c, ideal)
    return searched, drift.nearest_known(known, ideal)


def test_drift_walk_finds_the_nearest_code_either_side():
    from meas import curve as mcurve
    line = {c: 20.0 - 10.0 * c for c in range(-8, 8)}    # falls 10 mV a code, t(2) = 0
    for ideal in (3.0, -3.0, 27.0, -41.0, 64.0):
        searched, got = _walk(line, ideal)
        assert got == mcurve.nearest_code(line, ideal), ideal
        assert len(searched) <= abs(got) + 2, (ideal, searched)
    # unequal steps, answer below code 0 and above it
    bent = {c: (-12.0 * c if c < 0 else -6.0 * c) + 1.0 for c in range(-8, 8)}
    for ideal in (50.0, -20.0):
        assert _walk(bent, ideal)[1] == mcurve.nearest_code(bent, ideal)


def test_drift_walk_stops_at_the_end_of_the_range():
    line = {c: -10.0 * c for c in range(-8, 8)}
    assert _walk(line, 500.0) == (list(range(0, -9, -1)), -8)
    assert _walk(line, -500.0) == (list(range(0, 8)), 7)


def test_a_failed_measurement_fails_the_bench(capsys):
    from meas import MeasError

    def broken():
        raise MeasError("no probe line")

    with pytest.raises(SystemExit) as stop:
        sim.bench_main("flash", broken)
    assert stop.value.code == 1
    out = capsys.readouterr()
    assert "=" not in out.out and "flash failed: no probe line" in out.err


def test_ngspice_error_in_the_log_fails_the_run(tmp_path, monkeypatch):
    # a deck that ngspice cannot read must not give a log to parse
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with pytest.raises(sim.BenchError):
        sim.run("broken deck\nXNOPE a b nosuchsubckt\n.tran 1n 2n\n.end\n", tmp_path, "broken")


def test_an_aborted_probe_with_its_retry_passes_and_without_fails():
    good = ("probe 5 -7 100 1.4e-05 1.32\n"
            'doAnalyses: TRAN:  Timestep too small; time = 8.2e-10: trouble with node "inn"\n'
            "tran simulation(s) aborted\n"
            "retry 5 -7 260\n"
            "probe 5 -7 260 1.32015 1.32\n")
    sim.check_log(good, "case")
    # the retry's own transient aborts too: no retry line answers the second abort
    twice = good.replace("retry 5 -7 260\n", "retry 5 -7 260\ntran simulation(s) aborted\n")
    with pytest.raises(sim.BenchError):
        sim.check_log(twice, "case")
    with pytest.raises(sim.BenchError):
        sim.check_log("tran simulation(s) aborted\nprobe 5 -7 260 0.02 1.32\n", "case")
    # the order of the two lines in the log is not kept (stderr and stdout)
    sim.check_log("retry 5 -7 260\nNote: x\ntran simulation(s) aborted\nprobe 5 -7 260 1.32 1.32\n", "case")
    with pytest.raises(sim.BenchError):
        sim.check_log("Error: measure  q  find(AT) : out of interval\n", "case")


def test_search_deck_retries_a_short_transient():
    deck = sim.block_deck(5, [-7], ENV)
    assert "if tend lt 9.59e-9" in deck and f"tran {sim.RETRY_TSTEP} 9.6n" in deck
    assert "echo retry 5 $code $&vmv" in deck


def test_thresholds_from_log_needs_exactly_the_codes_searched():
    lines = []
    for code in (0, 1):
        lo, hi = -sim.SEARCH_HALF, sim.SEARCH_HALF
        for _ in range(12):
            m = (lo + hi) // 2
            vin = 150.0 + m * sim.SEARCH_UNIT_MV
            dec = vin > 146.3 - 10.0 * code
            lines.append(f"probe 6 {code} {vin:g} {1.2 if dec else 0.0} 1.2")
            lo, hi = (lo, m) if dec else (m, hi)
    log = "\n".join(lines) + "\n"
    got = sim.thresholds_from_log(6, [0, 1], log)
    assert got[0] == pytest.approx(146.3, abs=0.16) and got[1] == pytest.approx(136.3, abs=0.16)
    from meas import MeasError
    for codes in ([0], [0, 1, 2]):
        with pytest.raises(MeasError):
            sim.thresholds_from_log(6, codes, log)
