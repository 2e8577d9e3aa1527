"""Tests of the logic bench's own code (benches/logic.py): the pass bound, the case reader, and
its refusal to pass what did not run."""
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

HALF = 1.5625 / 2


def uniform(top, step):
    """16 thresholds (mV) at codes -8..7, falling by step from top."""
    return [top - step * u for u in range(16)]


def test_bound_bracketed_is_half_the_local_step():
    th = uniform(20.0, 10.0)           # 20, 10, 0, -10, ...
    # ideal 3 mV: bracketed by th[1] = 10 and th[2] = 0
    assert logic.bound_mv(th, 3.0) == pytest.approx(5.0 + HALF)
    # an uneven pair: the local step, not the mean step (u = 5, 6: 10 then 15 mV below u = 4)
    th[5], th[6] = -25.0, -40.0
    assert logic.bound_mv(th, -30.0) == pytest.approx(7.5 + HALF)


def test_bound_on_a_threshold_takes_the_pair_below():
    th = uniform(20.0, 10.0)
    # ideal exactly at th[2] = 0: th[2] >= ideal > th[3]
    assert logic.bound_mv(th, 0.0) == pytest.approx(5.0 + HALF)


def test_bound_out_of_reach_is_the_end_code_distance():
    th = uniform(20.0, 10.0)
    assert logic.bound_mv(th, 23.0) == pytest.approx(3.0 + HALF)        # above t(-8)
    assert logic.bound_mv(th, th[15] - 4.0) == pytest.approx(4.0 + HALF)  # below t(7)


@pytest.mark.parametrize("bad", [(5, 0.0), (9, 20.0)])
def test_read_case_refuses_a_curve_that_does_not_fall(tmp_path, bad):
    # a flat or rising step: the bracketing pair (and the search's proof) needs a falling curve
    u, delta = bad
    text = lines().splitlines(keepends=True)
    f = text[2].split()
    f[4 + u] = f"{float(f[4 + u - 1]) + delta:.2f}"
    text[2] = " ".join(f) + "\n"
    with pytest.raises(logic.CannotRun):
        logic.read_case(write(tmp_path, "".join(text)))


def write(tmp_path, text):
    p = tmp_path / "case.params"
    p.write_text(text)
    return p


def lines(n=7):
    return "".join(f"{k} 30 600 580 " + " ".join(f"{t:.2f}" for t in uniform(50 * (k - 3) + 40, 5))
                   + "\n" for k in range(n))


def test_read_case_starts_and_curves(tmp_path):
    starts, curves = logic.read_case(write(tmp_path, "# a comment\n# stair_start 0 137\n" + lines()))
    assert starts == [0, 137]
    assert sorted(curves) == list(range(7))
    assert curves[3][8] == pytest.approx(0.0)      # code 0 of comparator 3: 40 - 8 * 5


def test_read_case_default_start(tmp_path):
    starts, _ = logic.read_case(write(tmp_path, lines()))
    assert starts == [0]


@pytest.mark.parametrize("text", [
    lines(6),                                        # a comparator missing
    lines() + lines(1),                              # comparator 0 twice
    "# stair_start 256\n" + lines(),                 # start out of range
    "# stair_start x\n" + lines(),                   # unreadable start
    lines().replace("30 600 580", "30 600", 1),      # a short line
])
def test_read_case_refuses(tmp_path, text):
    with pytest.raises(logic.CannotRun):
        logic.read_case(write(tmp_path, text))


def test_bench_fails_without_icarus(tmp_path):
    # no iverilog on PATH: the bench must exit non-zero and print no figure
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "failures =" not in r.stdout and "reset_unknowns =" not in r.stdout
