"""meas.cli: the figures the benches print, and its failures (exit non-zero, no '=' on stderr)."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.probes import SPAN_MV, STEPS

from meas.ramp import step_mv

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^[a-z0-9_]+ = -?[0-9]+(\.[0-9]+)?$")


def cli(*args):
    return subprocess.run([sys.executable, "-m", "meas.cli", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    lines = [line for line in stdout.splitlines() if "=" in line]
    for line in lines:
        assert FIGURE.match(line), line
    return {k: float(v) for k, v in (line.split(" = ") for line in lines)}


def failed(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()
    assert "=" not in result.stderr
    return result.stderr


def test_probes_case_file():
    result = cli("probes", CASES / "probes_cmp_p150_code0.log", "--ideal", "150")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"threshold_mv": pytest.approx(146.3281, abs=1e-4)}


def test_probes_wrong_ideal_fails():
    # the same probes read against the ideal of another comparator: the first probe is misplaced
    failed(cli("probes", CASES / "probes_cmp_p150_code0.log", "--ideal", "100"))


def test_probes_no_crossing_fails(tmp_path):
    lines, lo, hi = [], 150.0 - SPAN_MV, 150.0 + SPAN_MV
    for _ in range(STEPS):                   # a comparator far above its window: all zeros
        vin = 0.5 * (lo + hi)
        lines.append("probe 6 3 %g 0.002 1.2" % vin)
        lo = vin
    path = tmp_path / "probes.log"
    path.write_text("\n".join(lines) + "\n")
    assert "no crossing" in failed(cli("probes", path, "--ideal", "150"))


def test_probes_two_searches_in_one_file_fail(tmp_path):
    text = (CASES / "probes_cmp_p150_code0.log").read_text()
    path = tmp_path / "two.log"
    path.write_text(text + text.replace("probe 6 0 ", "probe 6 1 "))
    failed(cli("probes", path, "--ideal", "150"))


@pytest.mark.parametrize("name", ["no_such_file.log", "wrdata_empty.txt", "wrdata_two_vectors.txt"])
def test_probes_missing_or_empty_input_fails(name):
    failed(cli("probes", CASES / name, "--ideal", "150"))


def test_probes_garbled_line_with_equals_sign_fails_without_it(tmp_path):
    path = tmp_path / "garbled.log"
    path.write_text("probe 6 0 vin=150 1.2 1.2\n")
    failed(cli("probes", path, "--ideal", "150"))


def test_usage_errors_fail():
    failed(cli("probes", CASES / "probes_cmp_p150_code0.log"))
    failed(cli("probes", CASES / "probes_cmp_p150_code0.log", "--ideal", "x"))
    failed(cli("ramp", CASES / "wrdata_two_vectors.txt", "--vdd", "nan"))
    failed(cli("flash"))


def write_ramp(path, therm, vdd):
    """The lead's wrdata file: THERM0..6, CODE0..2 as (time, value) pairs, one row a conversion."""
    codes = therm.sum(axis=1)
    bits = np.column_stack([therm, codes & 1, (codes >> 1) & 1, (codes >> 2) & 1])
    with open(path, "w") as f:
        for i, row in enumerate(bits):
            t = (i + 2) * 5e-9 + 4.0e-9
            f.write("".join(" %.8e  %.8e " % (t, (0.998 * vdd if b else 0.0021)) for b in row) + "\n")


def ramp_therm():
    true = [-147.1, -100.4, -54.0, -2.0, 50.8, 103.3, 149.6]
    vin = np.array([step_mv(i) for i in range(256)])
    therm = (vin[:, None] > np.array(true)[None, :]).astype(int)
    therm[50, 5] = 1          # a sparkle: one bubble, one backward code step
    return therm


def test_ramp_known_figures(tmp_path):
    path = tmp_path / "ramp.txt"
    write_ramp(path, ramp_therm(), 1.08)
    result = cli("ramp", path, "--vdd", "1.08")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "code_faults": 1,
        "trim_error_mv": pytest.approx(4.6875),       # comparator 2 at -54.6875 mV
        "bubbles": 1,
        "transition_0_mv": pytest.approx(-146.875),
        "transition_1_mv": pytest.approx(-100.0),
        "transition_2_mv": pytest.approx(-54.6875),
        "transition_3_mv": pytest.approx(-1.5625),
        "transition_4_mv": pytest.approx(51.5625),
        "transition_5_mv": pytest.approx(101.5625),    # one row fewer of zeros: the sparkle
        "transition_6_mv": pytest.approx(150.0),
    }
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if "=" in line]
    assert names[:3] == ["code_faults", "trim_error_mv", "bubbles"]


def test_ramp_code_bits_weighted_lsb_first(tmp_path):
    # an ideal ramp with CODE1 stuck at 0: codes 2, 3, 6, 7 read 0, 1, 4, 5
    therm = (np.arange(256)[:, None] >= 32 * np.arange(1, 8)[None, :]).astype(int)
    path = tmp_path / "ramp.txt"
    write_ramp(path, therm, 1.2)
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows:
        row[17] = "0.00000000e+00"           # the value column of CODE1 (vector 8)
    path.write_text("\n".join(" ".join(r) for r in rows) + "\n")
    got = figures(cli("ramp", path, "--vdd", "1.2").stdout)
    assert got["bubbles"] == 0 and got["trim_error_mv"] == pytest.approx(0.0)
    assert got["code_faults"] == 4 + 2        # 2, 3, 6, 7 missing; 1 -> 0 and 5 -> 4 backward


@pytest.mark.parametrize("name", ["no_such_file.txt", "wrdata_empty.txt", "wrdata_garbled.txt",
                                  "wrdata_two_vectors.txt", "probes_cmp_p150_code0.log"])
def test_ramp_bad_inputs_fail(name):
    failed(cli("ramp", CASES / name, "--vdd", "1.2"))


def test_ramp_undecided_level_fails_naming_the_pin(tmp_path):
    path = tmp_path / "ramp.txt"
    write_ramp(path, ramp_therm(), 1.2)
    rows = path.read_text().splitlines()
    fields = rows[77].split()
    fields[7] = "6.00000000e-01"             # THERM3 at row 77 mid-rail
    rows[77] = " ".join(fields)
    path.write_text("\n".join(rows) + "\n")
    message = failed(cli("ramp", path, "--vdd", "1.2"))
    assert "row 77" in message and "THERM3" in message


def test_ramp_wrong_vdd_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    write_ramp(path, ramp_therm(), 1.08)
    failed(cli("ramp", path, "--vdd", "1.6"))     # 1.078 V is undecided against a 1.6 V supply
