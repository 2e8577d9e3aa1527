"""benches/show_ramp.py, the end of `make ramp`: the codes from flash.json, and a failure on a missing
or garbled flash.json or on a signoff sim exit that rows on the pending list do not explain.

The signoff sim outputs in tests/cases/ are made up in the form that signoff sim prints (a row a
line, 'row NAME, STATUS: ...'); the real bench is not run here.
"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
IDEAL_JSON = CASES / "flash_ideal_tt.json"
PENDING = CASES / "pending_model_rows.txt"


def show(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "show_ramp.py"), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def after_signoff(log, status, flash=IDEAL_JSON, pending=PENDING):
    return show(flash, "--signoff-log", CASES / log, "--signoff-exit", status, "--pending", pending)


def failed(result, *words):
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stderr.startswith("show_ramp: ")
    for word in words:
        assert word in result.stderr
    return result


def test_codes_of_an_ideal_ramp():
    result = show(IDEAL_JSON)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    steps = [line for line in lines if line.startswith("step ")]
    assert len(steps) == 256
    assert steps[0].split() == ["step", "0", "vin", "-199.2188", "mV", "code", "0"]
    assert steps[31].endswith("code 0") and steps[32].endswith("code 1")    # transition 0 at -150 mV
    assert steps[255].split()[-1] == "7"
    assert "trim codes [-2, -2, -1, 0, 0, 0, 1]" in lines[-1]
    assert "-150.00 -100.00 -50.00 +0.00 +50.00 +100.00 +150.00" in lines[-1]


def test_only_pending_rows_without_a_value_print_the_codes_and_name_them():
    result = after_signoff("signoff_sim_flash_pending.log", 1)
    assert result.returncode == 0, result.stderr
    assert sum(line.startswith("step ") for line in result.stdout.splitlines()) == 256
    last = result.stdout.splitlines()[-1]
    assert "enob_after_trim, trim_settle, model_agreement" in last and "no value" in last


def test_exit_zero_needs_no_pending_row():
    result = after_signoff("signoff_sim_flash_all_met.log", 0)
    assert result.returncode == 0, result.stderr
    assert "pending" not in result.stdout


def test_a_row_without_a_value_and_not_pending_fails():
    result = failed(after_signoff("signoff_sim_flash_pending.log", 1,
                                  pending=CASES / "pending_without_model_agreement.txt"),
                    "model_agreement")
    assert "enob_after_trim" not in result.stderr
    assert result.stdout.count("step ") == 256        # the codes are still printed


def test_a_pending_key_of_another_design_does_not_count():
    failed(after_signoff("signoff_sim_flash_pending.log", 1, pending=CASES / "pending_other_design.txt"),
           "enob_after_trim")


def test_a_missed_row_fails_though_the_rest_is_pending():
    failed(after_signoff("signoff_sim_flash_missed.log", 1), "trimmed_transitions", "missed")


def test_a_failed_run_fails():
    # every row without a value, among them rows that no pending entry covers
    failed(after_signoff("signoff_sim_flash_run_failed.log", 1), "convert_tt")


def test_a_non_zero_exit_that_no_row_explains_fails():
    failed(after_signoff("signoff_sim_flash_all_met.log", 1), "every row")
    failed(after_signoff("wrdata_two_vectors.txt", 2), "judged no row")


@pytest.mark.parametrize("status", ["", "x", "1.5"])
def test_a_garbled_exit_status_fails(status):
    failed(after_signoff("signoff_sim_flash_pending.log", status), "exit status")


def test_missing_signoff_log_or_pending_list_fails():
    failed(after_signoff("no_such_file.log", 1), "does not exist")
    failed(after_signoff("signoff_sim_flash_pending.log", 1, pending=CASES / "no_such_pending"),
           "pending list")


def test_signoff_options_go_together():
    assert show(IDEAL_JSON, "--signoff-exit", "0").returncode != 0
    assert show(IDEAL_JSON, "--signoff-log", CASES / "signoff_sim_flash_pending.log").returncode != 0


def test_missing_flash_json_fails_before_printing_codes():
    result = failed(after_signoff("signoff_sim_flash_run_failed.log", 1, flash=CASES / "no_such.json"),
                    "flash did not finish", "does not exist")
    assert result.stdout == ""
    failed(show(CASES / "no_such.json"), "flash did not finish")


def test_truncated_flash_json_fails():
    result = failed(show(CASES / "flash_truncated.json"), "garbled")
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["wrdata_two_vectors.txt", "wrdata_empty.txt"])
def test_a_file_that_is_not_flash_json_fails(name):
    failed(show(CASES / name), "garbled")


@pytest.mark.parametrize("change, word", [
    (lambda r: r.pop("ramp_codes"), "ramp_codes"),
    (lambda r: r.pop("transitions_mv"), "transitions_mv"),
    (lambda r: r.update(ramp_codes=r["ramp_codes"][:255]), "256"),
    (lambda r: r.update(ramp_codes=r["ramp_codes"][:255] + [8]), "0..7"),
    (lambda r: r.update(ramp_codes=r["ramp_codes"][:255] + [7.0]), "integers"),
    (lambda r: r.update(codes=[0] * 6), "codes"),
    (lambda r: r.update(transitions_mv=[0.0] * 6 + ["x"]), "transitions_mv"),
    (lambda r: r.update(trim_error_mv=None), "trim_error_mv"),
    (lambda r: r.update(corner=None), "corner"),
])
def test_a_flash_json_with_a_missing_or_wrong_field_fails(tmp_path, change, word):
    r = json.loads(IDEAL_JSON.read_text())
    change(r)
    path = tmp_path / "flash.json"
    path.write_text(json.dumps(r))
    result = failed(show(path), word)
    assert result.stdout == ""


def test_a_json_list_is_not_flash_json(tmp_path):
    path = tmp_path / "flash.json"
    path.write_text("[1, 2, 3]\n")
    failed(show(path), "garbled")
