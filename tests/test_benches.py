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
    # each trim pin is driven by a kit inverter whose input the deck alters: the complement of
    # trim_bits, in the order of the codes searched (and code 0 again for the timing figures)
    codes = list(range(-8, 8))
    deck = sim.block_deck(6, codes, ENV, timing=True)
    got = re.findall(r"^alter vdtt(\d) dc = (\S+)$", deck, re.M)
    assert len(got) == 4 * (len(codes) + 1)
    for i, code in enumerate(codes + [0]):
        four = got[4 * i:4 * i + 4]
        assert [int(b) for b, _ in four] == [0, 1, 2, 3]
        want = tuple(round((1 - bit) * 1.2, 4) for bit in sim.trim_bits(code))
        assert tuple(float(v) for _, v in four) == want, code
    # the first code's inverters start at the same levels
    for b, bit in enumerate(sim.trim_bits(-8)):
        assert f"Vdtt{b} dtt{b} 0 dc {(1 - bit) * 1.2:.4f}" in deck
        assert f"XDt{b} t{b} dtt{b} vdd 0 sg13g2_inv_1" in deck


def test_search_deck_window_and_units():
    deck = sim.block_deck(0, [0], ENV)
    # the first code: +-2048 units of 1/8 mV = +-256 mV about comparator 0's ideal, -150 mV,
    # in eleven probes (0.25 mV)
    assert "set lo = -3248" in deck and "set hi = 848" in deck
    assert sim.UNIT_MV * sim.FIRST_HALF == pytest.approx(256.0)
    assert "repeat 11" in deck and "cmp_m150" in deck
    assert 2 * sim.FIRST_HALF / 2 ** sim.FIRST_STEPS == 2       # the last interval: 2 units
    assert (sim.TRACK_BELOW + sim.TRACK_ABOVE) / 2 ** sim.TRACK_STEPS == 2
    assert 2 * sim.PREDICT_HALF / 2 ** sim.PREDICT_STEPS == 4     # predicted codes: 0.5 mV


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


def test_ramp_reltol_by_process_corner():
    steps = [ramp.step_mv(i) for i in range(40, 42)]
    for process, want in (("ss", "1e-3"), ("tt", "2e-3"), ("ff", "2e-3")):
        deck = sim.ramp_deck([0] * 7, dict(ENV, SIGNOFF_PROCESS=process), steps, ramp.step_mv(39))
        assert f".option reltol={want} method=gear" in deck.splitlines(), process


def test_missing_signoff_environment_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
              "SIGNOFF_CORNER", "SIGNOFF_PROCESS"):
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


def test_an_aborted_transient_is_run_again_once(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    aborted = ('doAnalyses: TRAN:  Timestep too small; trouble with node "inn"\n'
               "tran simulation(s) aborted\nprobe 5 -7 260 1.32015 1.32\n")
    calls = []

    def fake(deck, folder, name, timeout_s, logs):
        calls.append(deck)
        (folder / f"{name}.log").write_text(logs[len(calls) - 1])
        (folder / f"{name}.err").write_text("")
        return 0, logs[len(calls) - 1], ""

    deck = f"x\ntran {sim.TSTEP} 9n\n"
    monkeypatch.setattr(sim, "_ngspice", lambda *a: fake(*a, [aborted, "probe 5 -7 260 1.3 1.32\n"]))
    assert "probe" in sim.run(deck, tmp_path, "b")
    assert f"tran {sim.RETRY_TSTEP} 9n" in calls[1] and (tmp_path / "b.first.log").exists()
    calls.clear()
    monkeypatch.setattr(sim, "_ngspice", lambda *a: fake(*a, [aborted, aborted]))
    with pytest.raises(sim.BenchError):
        sim.run(deck, tmp_path, "b")
    with pytest.raises(sim.BenchError):
        sim.check_log("tran simulation(s) aborted\n", "case")
    with pytest.raises(sim.BenchError):
        sim.check_log("ERROR: the transient ended before its stop at 5e-08 s\n", "case")


def test_an_abort_after_a_resume_is_run_again_too(tmp_path, monkeypatch):
    # a transient resumed from a stop ends with "simulation aborted" (make trim-mismatch, fast,
    # sample 19); it is retried with the smaller step like the batch form
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    aborted = ('doAnalyses: TRAN:  Timestep too small; time = 1.41501e-07, timestep = 1.25e-22: '
               'trouble with node "inp"\nsimulation aborted\n')
    calls = []

    def fake(deck, folder, name, timeout_s):
        calls.append(deck)
        out = aborted if len(calls) == 1 else "probe 6 -5 253 1.3 1.32\n"
        (folder / f"{name}.log").write_text(out)
        (folder / f"{name}.err").write_text("")
        return 0, out, ""

    monkeypatch.setattr(sim, "_ngspice", fake)
    assert "probe" in sim.run(f"x\ntran {sim.TSTEP} 9n\n", tmp_path, "b")
    assert len(calls) == 2 and f"tran {sim.RETRY_TSTEP} 9n" in calls[1]


def test_search_deck_fails_a_transient_that_ends_short():
    deck = sim.block_deck(5, [-7, -6, -5], ENV)
    stops = deck.count("stop when time = $&ts")
    assert stops == deck.count("echo ERROR: the transient ended before its stop") > 0
    # the transient's end covers every conversion the searches can take (each predicted
    # window searched again) after the warm-up
    most = sim.FIRST_STEPS + sim.TRACK_STEPS + sim.PREDICT_STEPS + sim.TRACK_STEPS
    tstop = float(re.search(r"^tran \S+ (\S+)n$", deck, re.M).group(1))
    assert tstop >= sim.conversion_edge_ns(most) + sim.MOVE_NS


def _deck_log(k, curve_mv, codes, predict_steps=sim.PREDICT_STEPS):
    """The lines a block run prints for comparator k whose threshold at code c is curve_mv[c]:
    the deck's searches replayed (units of 1/8 mV)."""
    u = sim.UNIT_MV
    lines, r, rp = [], None, None

    def bisect(code, lo, hi, steps):
        lines.append(f"window {k} {code} {lo * u:g} {hi * u:g} {steps}")
        for _ in range(steps):
            m = (lo + hi) // 2
            dec = m * u > curve_mv[code]
            lines.append(f"probe {k} {code} {m * u:g} {1.2 if dec else 0.0} 1.2")
            lo, hi = (lo, m) if dec else (m, hi)
        return lo, hi

    for i, code in enumerate(codes):
        if i == 0:
            c = round(sim.IDEAL_MV[k] / u)
            lo, hi = bisect(code, c - sim.FIRST_HALF, c + sim.FIRST_HALF, sim.FIRST_STEPS)
        elif i == 1:
            lo, hi = bisect(code, r - sim.TRACK_BELOW, r + sim.TRACK_ABOVE, sim.TRACK_STEPS)
        else:
            wl, wh = 2 * r - rp - sim.PREDICT_HALF, 2 * r - rp + sim.PREDICT_HALF
            lo, hi = bisect(code, wl, wh, predict_steps)
            if lo == wl or hi == wh:
                lo, hi = bisect(code, r - sim.TRACK_BELOW, r + sim.TRACK_ABOVE, sim.TRACK_STEPS)
        rp, r = r, (lo + hi) // 2
    return "\n".join(lines) + "\n"


def test_thresholds_from_log_follows_the_searches():
    codes = list(range(-8, 8))
    even = {c: 146.3 - 10.0 * c for c in codes}
    got = sim.thresholds_from_log(6, codes, _deck_log(6, even, codes))
    for c in codes:
        assert got[c] == pytest.approx(even[c], abs=0.25 + 1e-9), c
    # a step 7 mV larger at code 2 leaves the predicted window (searched again), and so does
    # code 3, predicted from that step; code 4 is back on the prediction
    kinked = {c: even[c] - (7.0 if c >= 2 else 0.0) for c in codes}
    log = _deck_log(6, kinked, codes)
    assert [log.count(f"window 6 {c} ") for c in (1, 2, 3, 4)] == [1, 2, 2, 1]
    got = sim.thresholds_from_log(6, codes, log)
    for c in codes:
        assert got[c] == pytest.approx(kinked[c], abs=0.25 + 1e-9), c


def test_predicted_windows_with_fewer_probes():
    # three probes in the predicted +-4 mV window: 1 mV steps, each threshold within 0.5 mV;
    # the default deck is unchanged, and a log of three-probe windows is refused as four-probe
    codes = list(range(-8, 8))
    deck = sim.block_deck(6, codes, ENV, predict_steps=3)
    assert deck.count("repeat 3") == len(codes) - 2
    assert deck.count("repeat 4") == 0 and "repeat 4" in sim.block_deck(6, codes, ENV)
    assert sim.block_deck(6, codes, ENV) == sim.block_deck(6, codes, ENV, predict_steps=4)
    even = {c: 146.3 - 10.0 * c for c in codes}
    log = _deck_log(6, even, codes, predict_steps=3)
    got = sim.thresholds_from_log(6, codes, log, predict_steps=3)
    for c in codes:
        assert got[c] == pytest.approx(even[c], abs=0.5 + 1e-9), c
    from meas import MeasError
    with pytest.raises(MeasError):
        sim.thresholds_from_log(6, codes, log)
    with pytest.raises(sim.BenchError):
        sim.block_deck(6, codes, ENV, predict_steps=0)


def test_draw_skip_takes_n_draws_before_the_first_device():
    # n agauss terms on ground-to-ground resistors, before any device of the deck; none by default
    assert sim.draw_skip(0) == []
    for n in (1, 255, 256, 257, 6 * 16384):
        lines = sim.draw_skip(n)
        assert sum(ln.count("agauss(0,1,1)") for ln in lines) == n
        assert all(re.match(r"^RSKIP\d+ 0 0 r='1\+0\*\(", ln) for ln in lines[1:])
    for bad in (-1, 2.5):
        with pytest.raises(sim.BenchError):
            sim.draw_skip(bad)
    deck = sim.block_deck(2, [0], ENV, skip_draws=1000).splitlines()
    first_device = min(i for i, ln in enumerate(deck) if re.match(r"^[VXRC]", ln))
    assert deck[first_device].startswith("RSKIP0 ")
    assert sum(ln.count("agauss") for ln in deck) == 1000
    assert "agauss" not in sim.block_deck(2, [0], ENV)


def test_thresholds_from_log_needs_exactly_the_codes_searched():
    from meas import MeasError
    curve = {c: 146.3 - 10.0 * c for c in range(-8, 8)}
    log = _deck_log(6, curve, [0, 1])
    got = sim.thresholds_from_log(6, [0, 1], log)
    assert got[0] == pytest.approx(146.3, abs=0.13) and got[1] == pytest.approx(136.3, abs=0.13)
    for codes in ([0], [0, 1, 2], [1, 0]):
        with pytest.raises(MeasError):
            sim.thresholds_from_log(6, codes, log)
    # a window placed where the search does not put it
    with pytest.raises(MeasError):
        sim.thresholds_from_log(6, [0, 1], log.replace("window 6 1 ", "window 6 1 1", 1))


def test_sibling_replicas_include_is_up_to_date():
    # the plain decks (mismatch, resolve) include the outer comparator's sibling replicas; the
    # committed copy must be what the comparators' netlists give now (`make benches`)
    for k, name in ((6, "siblings_p150.inc"),):
        got = (ROOT / "benches" / name).read_text()
        assert got == sim.siblings_include(k)
        assert got.startswith("* GENERATED by benches/argelsim.py")
        assert f"The six siblings of {sim.COMPARATORS[k]}," in got


def test_whole_search_deck_reads_each_therm_pin_about_the_ramp_reading():
    # design review D2: the whole circuit's transitions searched closed-loop, +-4 mV about the
    # ramp's reading in six probes (0.125 mV), each reading its own THERM pin
    centres = [-151.5625, -98.4375, -53.125, 3.125, 53.125, 98.4375, 151.5625]
    codes = [1, 1, 1, -1, -2, -2, -3]
    deck = sim.whole_search_deck(codes, ENV, centres)
    for k, c in enumerate(centres):
        u = round(c / sim.UNIT_MV)
        assert f"set lo = {u - 32}" in deck and f"set hi = {u + 32}" in deck
        assert f"let qv = v(therm{k})[length(v(therm{k}))-1]" in deck
        assert f"echo window {k} {codes[k]} $&wlo $&whi 6" in deck
    assert deck.count("repeat 6") == 7 and "alter vp dc = vpv" in deck
    assert sim.UNIT_MV * 2 * sim.WHOLE_HALF / 2 ** sim.WHOLE_STEPS == pytest.approx(0.125)
    assert "argel" in deck and f"tran {sim.TSTEP} " in deck


def test_whole_thresholds_need_one_window_each_where_the_deck_puts_it():
    centres = [(k - 3) * 50.0 for k in range(7)]
    codes = [0] * 7
    lines = []
    for k, c in enumerate(centres):
        lines.append(f"window {k} 0 {c - 4} {c + 4} 6")
        # the transition 0.3 mV above the centre: a probe above it reads 1
        lo, hi = c - 4, c + 4
        for _ in range(6):
            m = 0.5 * (lo + hi)
            q = 1.2 if m > c + 0.3 else 0.0
            lines.append(f"probe {k} 0 {m} {q} 1.2")
            lo, hi = (lo, m) if q > 0.6 else (m, hi)
    got = sim.whole_thresholds_from_log(codes, centres, "\n".join(lines) + "\n")
    for k, c in enumerate(centres):
        assert got[k] == pytest.approx(c + 0.3, abs=0.0625 + 1e-9)
    bad = "\n".join(lines).replace("window 3 0 -4.0 4.0 6", "window 3 0 -3.0 5.0 6")
    with pytest.raises(sim.MeasError):
        sim.whole_thresholds_from_log(codes, centres, bad)


def test_corner_workers_a_quarter_of_the_cores(monkeypatch):
    monkeypatch.delenv("ARGEL_WORKERS", raising=False)
    assert sim.corner_workers(8) == 2
    assert sim.corner_workers(16) == 4
    assert sim.corner_workers(2) == 1
    assert sim.corner_workers(1) == 1
    assert sim.corner_workers(0) == 1


def test_corner_workers_override_and_garbled(monkeypatch):
    monkeypatch.setenv("ARGEL_WORKERS", "3")
    assert sim.corner_workers(8) == 3
    for bad in ("0", "-1", "two", "1.5"):
        monkeypatch.setenv("ARGEL_WORKERS", bad)
        with pytest.raises(sim.BenchError):
            sim.corner_workers(8)


def test_run_parallel_caps_the_workers(monkeypatch):
    monkeypatch.setenv("ARGEL_WORKERS", "1")
    seen = []

    class Pool:
        def __init__(self, max_workers):
            seen.append(max_workers)

        def __enter__(self):
            return self

        def __exit__(self, *a):
            return False

        def map(self, f, jobs):
            return []

    monkeypatch.setattr(sim, "ThreadPoolExecutor", Pool)
    sim.run_parallel([], workers=7)
    monkeypatch.setenv("ARGEL_WORKERS", "4")
    sim.run_parallel([], workers=2)
    assert seen == [1, 2]
